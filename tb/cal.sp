Reeva calibration: pre-trim read, calibration through the logic, read at the final code

.include ../spice/column.sp
.include pixel.sp

* PIXEL AND REFERENCE LINES
Vfd fd 0 2.6
Vfdr fdr 0 2.6

.include cal_sequence.sp
.end
