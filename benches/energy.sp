MAC energy of the column's compute path
.csparam vsup={vdd}
.include $ROOT/benches/compute_fixture.sp
.include $ROOT/benches/compute_levels.sp

* Weight 15 in every row. The inputs move 0 -> 1 at 0.5 ns (all-zeros to
* all-ones MAC) and back at 5.8 ns. Only the column's own supply is counted.
* The operating point starts from the held logic levels, so the first edge
* needs only a short lead. Each 5 ns integral ends before the next source edge
* and before the stop.

.param mid_at=0.5n end_at=5.8n
.tran 10p 11n
.save v(in0) i(vdd)

.control
run
rusage all
let half = vsup/2

* find the input edges at the column's pins
meas tran rise_edge when v(in0)=$&half rise=1 td=0.3n
meas tran fall_edge when v(in0)=$&half fall=1 td=0.3n
let rise_end = rise_edge + 5e-9
let fall_end = fall_edge + 5e-9

* integrate the supply charge over one 5 ns cycle from each edge
meas tran rise_charge integ i(vdd) from=$&rise_edge to=$&rise_end
meas tran fall_charge integ i(vdd) from=$&fall_edge to=$&fall_end
let mac_pj = -rise_charge * vsup * 1e12
let reverse_pj = -fall_charge * vsup * 1e12
echo "mac_pj = $&mac_pj"
echo "reverse_pj = $&reverse_pj"
.endc
.end
