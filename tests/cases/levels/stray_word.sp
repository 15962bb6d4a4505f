* a level parameter with a stray word
.param level_p0_0={bit(weight0, 0)*in_start0 and 1}
