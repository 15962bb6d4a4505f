* a level parameter that names no earlier one
.param level_p0_0={bit(weight0, 0)*in_start0}
.param level_pn0_1={1 - level_p0_9}
