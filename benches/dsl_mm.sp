* PEMCA fine DC servo integrator with device mismatch
.param mc_mm_switch=1

* The dsl deck's title line is a comment, so it reads as a plain include here.
.include dsl.sp
.end
