* Compute path with its drivers and loads
.include $ROOT/top/adder4.sp
.include $ROOT/top/adder5.sp
.include $ROOT/top/adder6.sp
.include $ROOT/top/adder7.sp
.include $ROOT/top/adder_tree.sp
.include $ROOT/benches/compute_path.sp
