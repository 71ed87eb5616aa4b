Reeva calibration with line steps: the pixel line falls during one trial, the reference line during another

.include ../spice/column.sp
.include pixel.sp

* PIXEL AND REFERENCE LINES
* The pixel line falls 0.5 V at the floating diffusion in the middle of the bit-4
* integration and the reference line 0.25 V in the middle of the bit-2 integration,
* each 50 ns from a clock edge with a 10 ns edge. The interface asks for static lines
* during calibration; this bench shows what a step does there.
Vfd fd 0 PWL(0 2.6 6.15u 2.6 6.16u 2.1)
Vfdr fdr 0 PWL(0 2.6 9.75u 2.6 9.76u 2.35)

.include cal_sequence.sp
.end
