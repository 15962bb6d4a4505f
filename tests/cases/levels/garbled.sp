* a level parameter without its braces
.param level_p0_0=bit(weight0, 0)*in_start0
