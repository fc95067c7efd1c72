* PEMCA tone with device mismatch
.param mc_mm_switch=1

* The tone deck's title line is a comment, so it reads as a plain include here.
.include tone.sp
.end
