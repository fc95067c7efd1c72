* PEMCA dead time with device mismatch
.param mc_mm_switch=1

* The deadtime deck's title line is a comment, so it reads as a plain include here.
.include deadtime.sp
.end
