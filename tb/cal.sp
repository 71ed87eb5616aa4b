Reeva calibration: pre-trim read, calibration through the logic, read at the final code, readout

.include ../spice/column.sp
.include pixel.sp

* PIXEL AND REFERENCE LINES
* Static through the calibration, then the readout's full-scale step, as in the
* readout bench.
Vfd fd 0 PWL(0 2.6 18.85u 2.6 18.86u 2.012)
Vfdr fdr 0 PWL(0 2.6 18.85u 2.6 18.86u 2.306)

.include cal_sequence.sp
.end
