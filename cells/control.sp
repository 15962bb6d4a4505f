* SRAM port timing control
.subckt control CLK WE PCHB WLEN WEN SAE VDD VSS

* clock buffer
XMNK1 CK1 CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPK1 CK1 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNK2 CK2 CK1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPK2 CK2 CK1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* address settling delay, long-channel inverters
XMNA1 DA1 CK2 VSS VSS sg13_lv_nmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPA1 DA1 CK2 VDD VDD sg13_lv_pmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA2 DA2 DA1 VSS VSS sg13_lv_nmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPA2 DA2 DA1 VDD VDD sg13_lv_pmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA3 DA3 DA2 VSS VSS sg13_lv_nmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPA3 DA3 DA2 VDD VDD sg13_lv_pmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA4 DA DA3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPA4 DA DA3 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge off, OR of the clock and its delayed copy
XMNPA PN CK2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNPB PN DA VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPPA PP CK2 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.48p ps=4.68u pd=4.48u
XMPPB PN DA PP VDD sg13_lv_pmos w=2u l=0.13u as=0.48p ad=0.68p ps=4.48u pd=4.68u
XMNPO PCHB PN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPPO PCHB PN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wordline enable, AND of the clock and its delayed copy
XMNWA WN DA SW VSS sg13_lv_nmos w=2u l=0.13u as=0.48p ad=0.68p ps=4.48u pd=4.68u
XMNWB SW CK2 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.48p ps=4.68u pd=4.48u
XMPWA WN DA VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPWB WN CK2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNWO WLEN WN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPWO WLEN WN VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* write enable, AND of WLEN and the registered WE
XMNEA EN WLEN SE VSS sg13_lv_nmos w=1u l=0.13u as=0.24p ad=0.34p ps=2.48u pd=2.68u
XMNEB SE WE VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.24p ps=2.68u pd=2.48u
XMPEA EN WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPEB EN WE VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNEO WEN EN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPEO WEN EN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* read select
XMNRS WEB WE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPRS WEB WE VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bitline split delay, long-channel inverters
XMNS1 DS1 WLEN VSS VSS sg13_lv_nmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPS1 DS1 WLEN VDD VDD sg13_lv_pmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNS2 DS2 DS1 VSS VSS sg13_lv_nmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPS2 DS2 DS1 VDD VDD sg13_lv_pmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNS3 DS3 DS2 VSS VSS sg13_lv_nmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPS3 DS3 DS2 VDD VDD sg13_lv_pmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNS4 DS DS3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPS4 DS DS3 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sense enable, AND of WLEN, its delayed copy and a read
XMNSA SN DS SS1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.36p ad=0.51p ps=3.48u pd=3.68u
XMNSB SS1 WLEN SS2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.36p ad=0.36p ps=3.48u pd=3.48u
XMNSC SS2 WEB VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.36p ps=3.68u pd=3.48u
XMPSA SN WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPSB SN DS VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPSC SN WEB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNSO SAE SN VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPSO SAE SN VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends control
