* PEMCA start-up with device mismatch
.param mc_mm_switch=1

* The start-up deck's title line is a comment, so it reads as a plain include here.
.include startup.sp
.end
