Energy of one 4-bit MAC of the sequencer
.csparam vsup={vdd}
.include $ROOT/benches/compute_fixture.sp

* The column bench's weights and activations. The sequencer presents bit 3,
* 2, 1 and 0 of every activation and then returns IN low, five steps that
* take three runs of the fixture's two input steps (2 and 8 ns). Each step's
* energy is VDD times the supply charge over 5 ns from its source edge.

.tran 10p 14n
.save i(vdd)

.control

* preload the column bench's weights
alterparam weight0=9
alterparam weight1=3
alterparam weight2=14
alterparam weight3=7
alterparam weight4=0
alterparam weight5=12
alterparam weight6=5
alterparam weight7=10
alterparam weight8=15
alterparam weight9=6
alterparam weight10=1
alterparam weight11=11
alterparam weight12=4
alterparam weight13=13
alterparam weight14=8
alterparam weight15=2

let total = 0

* run 1: idle to bit 3, bit 3 to bit 2
alterparam in_start0=0
alterparam in_mid0=1
alterparam in_end0=0
alterparam in_start1=0
alterparam in_mid1=1
alterparam in_end1=1
alterparam in_start2=0
alterparam in_mid2=1
alterparam in_end2=0
alterparam in_start3=0
alterparam in_mid3=1
alterparam in_end3=0
alterparam in_start4=0
alterparam in_mid4=1
alterparam in_end4=0
alterparam in_start5=0
alterparam in_mid5=1
alterparam in_end5=0
alterparam in_start6=0
alterparam in_mid6=1
alterparam in_end6=1
alterparam in_start7=0
alterparam in_mid7=1
alterparam in_end7=0
alterparam in_start8=0
alterparam in_mid8=1
alterparam in_end8=0
alterparam in_start9=0
alterparam in_mid9=1
alterparam in_end9=0
alterparam in_start10=0
alterparam in_mid10=1
alterparam in_end10=0
alterparam in_start11=0
alterparam in_mid11=1
alterparam in_end11=1
alterparam in_start12=0
alterparam in_mid12=1
alterparam in_end12=1
alterparam in_start13=0
alterparam in_mid13=1
alterparam in_end13=0
alterparam in_start14=0
alterparam in_mid14=1
alterparam in_end14=0
alterparam in_start15=0
alterparam in_mid15=1
alterparam in_end15=0
reset
run
rusage time
meas tran charge integ i(vdd) from=2n to=7n
let bit3_pj = -charge * vsup * 1e12
let total = total + bit3_pj
echo "bit3_pj = $&bit3_pj"
meas tran charge integ i(vdd) from=8n to=13n
let bit2_pj = -charge * vsup * 1e12
let total = total + bit2_pj
echo "bit2_pj = $&bit2_pj"

* run 2: bit 2 to bit 1, bit 1 to bit 0
alterparam in_start0=0
alterparam in_mid0=0
alterparam in_end0=1
alterparam in_start1=1
alterparam in_mid1=0
alterparam in_end1=0
alterparam in_start2=0
alterparam in_mid2=0
alterparam in_end2=1
alterparam in_start3=0
alterparam in_mid3=0
alterparam in_end3=1
alterparam in_start4=0
alterparam in_mid4=0
alterparam in_end4=0
alterparam in_start5=0
alterparam in_mid5=0
alterparam in_end5=1
alterparam in_start6=1
alterparam in_mid6=0
alterparam in_end6=0
alterparam in_start7=0
alterparam in_mid7=0
alterparam in_end7=0
alterparam in_start8=0
alterparam in_mid8=0
alterparam in_end8=1
alterparam in_start9=0
alterparam in_mid9=0
alterparam in_end9=1
alterparam in_start10=0
alterparam in_mid10=0
alterparam in_end10=0
alterparam in_start11=1
alterparam in_mid11=0
alterparam in_end11=0
alterparam in_start12=1
alterparam in_mid12=0
alterparam in_end12=1
alterparam in_start13=0
alterparam in_mid13=0
alterparam in_end13=0
alterparam in_start14=0
alterparam in_mid14=0
alterparam in_end14=1
alterparam in_start15=0
alterparam in_mid15=0
alterparam in_end15=0
reset
run
rusage time
meas tran charge integ i(vdd) from=2n to=7n
let bit1_pj = -charge * vsup * 1e12
let total = total + bit1_pj
echo "bit1_pj = $&bit1_pj"
meas tran charge integ i(vdd) from=8n to=13n
let bit0_pj = -charge * vsup * 1e12
let total = total + bit0_pj
echo "bit0_pj = $&bit0_pj"

* run 3: bit 0 to idle
alterparam in_start0=1
alterparam in_mid0=0
alterparam in_end0=0
alterparam in_start1=0
alterparam in_mid1=0
alterparam in_end1=0
alterparam in_start2=1
alterparam in_mid2=0
alterparam in_end2=0
alterparam in_start3=1
alterparam in_mid3=0
alterparam in_end3=0
alterparam in_start4=0
alterparam in_mid4=0
alterparam in_end4=0
alterparam in_start5=1
alterparam in_mid5=0
alterparam in_end5=0
alterparam in_start6=0
alterparam in_mid6=0
alterparam in_end6=0
alterparam in_start7=0
alterparam in_mid7=0
alterparam in_end7=0
alterparam in_start8=1
alterparam in_mid8=0
alterparam in_end8=0
alterparam in_start9=1
alterparam in_mid9=0
alterparam in_end9=0
alterparam in_start10=0
alterparam in_mid10=0
alterparam in_end10=0
alterparam in_start11=0
alterparam in_mid11=0
alterparam in_end11=0
alterparam in_start12=1
alterparam in_mid12=0
alterparam in_end12=0
alterparam in_start13=0
alterparam in_mid13=0
alterparam in_end13=0
alterparam in_start14=1
alterparam in_mid14=0
alterparam in_end14=0
alterparam in_start15=0
alterparam in_mid15=0
alterparam in_end15=0
reset
run
rusage time
meas tran charge integ i(vdd) from=2n to=7n
let idle_pj = -charge * vsup * 1e12
let total = total + idle_pj
echo "idle_pj = $&idle_pj"

echo "mac4_pj = $&total"
.endc
.end
