* PEMCA OTA loop gain with device mismatch
.param mc_mm_switch=1

* The loop deck's title line is a comment, so it reads as a plain include here.
.include loop.sp
.end
