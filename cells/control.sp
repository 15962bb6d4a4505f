* SRAM port timing control
.subckt control CLK WE PCHB WLEN WEN SAE VDD VSS

* Every output stage below idles with its PMOS off while CLK is low, so those PMOS are
* 0.2 um long: 4 nA/um of leakage at ff instead of 15 nA/um at 0.13 um.

* buffer the clock, 2x second stage for the three gates it feeds
XMNK1 CK1 CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPK1 CK1 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNK2 CK2 CK1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPK2 CK2 CK1 VDD VDD sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wait for the address
* Long-channel stages hold WLEN back by about 0.2 ns at tt and 0.4 ns at ss, so the
* registered address has passed the predecoders before any wordline can rise.
* The pull-downs are pairs of 0.13 um devices in series rather than one 0.26 um device,
* because a long NMOS leaks about four times more than a short one and a stack far less.
XMNA1A DA1 CK2 NA1 VSS sg13_lv_nmos w=0.7u l=0.13u as=0.168p ad=0.238p ps=1.88u pd=2.08u
XMNA1B NA1 CK2 VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.168p ps=2.08u pd=1.88u
XMPA1 DA1 CK2 VDD VDD sg13_lv_pmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA2 DA2 DA1 VSS VSS sg13_lv_nmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPA2 DA2 DA1 VDD VDD sg13_lv_pmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA3A DA3 DA2 NA3 VSS sg13_lv_nmos w=0.7u l=0.13u as=0.168p ad=0.238p ps=1.88u pd=2.08u
XMNA3B NA3 DA2 VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.168p ps=2.08u pd=1.88u
XMPA3 DA3 DA2 VDD VDD sg13_lv_pmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA4 DA DA3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPA4 DA DA3 VDD VDD sg13_lv_pmos w=0.75u l=0.2u as=0.255p ad=0.255p ps=2.18u pd=2.18u

* hold precharge off
* Two more stages keep PCHB high for about 0.25 ns after the wordline falls at ss,
* so a bitline is never pulled up through an open row.
XMNH1A DH1 DA NH1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.12p ad=0.17p ps=1.48u pd=1.68u
XMNH1B NH1 DA VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.12p ps=1.68u pd=1.48u
XMPH1 DH1 DA VDD VDD sg13_lv_pmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNH2 DH DH1 VSS VSS sg13_lv_nmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPH2 DH DH1 VDD VDD sg13_lv_pmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* release precharge, OR of the clock and its hold-off copy, 2x inverter for 4 precharge cells
* NOR pull-downs 0.3 um: both are off in standby and PN only drives the output inverter
XMNPA PN CK2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNPB PN DH VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPPA PP CK2 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.48p ps=4.68u pd=4.48u
XMPPB PN DH PP VDD sg13_lv_pmos w=2u l=0.13u as=0.48p ad=0.68p ps=4.48u pd=4.68u
XMNPO PCHB PN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPPO PCHB PN VDD VDD sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* enable the wordlines, AND of the clock and its delayed copy
* 2/5 um output for 16 NAND3 inputs and the WLEN route (about 40 fF), near FO4 at ss (device table),
* with the PMOS widened for its 0.2 um length
XMNWA WN DA SW VSS sg13_lv_nmos w=2u l=0.13u as=0.48p ad=0.68p ps=4.48u pd=4.68u
XMNWB SW CK2 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.48p ps=4.68u pd=4.48u
XMPWA WN DA VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPWB WN CK2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNWO WLEN WN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPWO WLEN WN VDD VDD sg13_lv_pmos w=5u l=0.2u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* enable the write drivers, AND of WLEN and the registered WE
* 1/1.5 um output for eight 0.75 um stack gates and the WEN route (about 15 fF)
* NAND2 pull-downs 0.5 um: the WLEN device idles off with the bitline-side WE device often on
XMNEA EN WLEN SE VSS sg13_lv_nmos w=0.5u l=0.13u as=0.12p ad=0.17p ps=1.48u pd=1.68u
XMNEB SE WE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.12p ps=1.68u pd=1.48u
XMPEA EN WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPEB EN WE VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNEO WEN EN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPEO WEN EN VDD VDD sg13_lv_pmos w=1.5u l=0.2u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* select reads
* 0.3 um NMOS, off while WE is 0, and a 0.5 um x 0.2 um PMOS, off while WE is 1
* WEB is settled long before SAE, so it needs no speed.
XMNRS WEB WE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPRS WEB WE VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wait for the bitline split
* About 0.33 ns from the wordline to SAE at ss, which leaves far more than the 100 mV split
* that the sense amplifier needs with 16 cells on a bitline. Stacked pull-downs as above.
XMNS1A DS1 WLEN NS1 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.288p ad=0.408p ps=2.88u pd=3.08u
XMNS1B NS1 WLEN VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.288p ps=3.08u pd=2.88u
XMPS1 DS1 WLEN VDD VDD sg13_lv_pmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNS2 DS2 DS1 VSS VSS sg13_lv_nmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPS2 DS2 DS1 VDD VDD sg13_lv_pmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNS3A DS3 DS2 NS3 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.288p ad=0.408p ps=2.88u pd=3.08u
XMNS3B NS3 DS2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.288p ps=3.08u pd=2.88u
XMPS3 DS3 DS2 VDD VDD sg13_lv_pmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNS4 DS DS3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPS4 DS DS3 VDD VDD sg13_lv_pmos w=0.75u l=0.2u as=0.255p ad=0.255p ps=2.18u pd=2.18u

* fire the sense amplifiers, AND of WLEN, its delayed copy and a read
* 1.5/4 um output for four stacked tails and eight reset gates (about 40 fF), with the PMOS
* widened for its 0.2 um length
XMNSA SN DS SS1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.36p ad=0.51p ps=3.48u pd=3.68u
XMNSB SS1 WLEN SS2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.36p ad=0.36p ps=3.48u pd=3.48u
XMNSC SS2 WEB VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.36p ps=3.68u pd=3.48u
XMPSA SN WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPSB SN DS VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPSC SN WEB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNSO SAE SN VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPSO SAE SN VDD VDD sg13_lv_pmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends control
