* trim_dac: reference mirrors and 4-bit binary-weighted bias current DAC
.subckt trim_dac iref trim3 trim2 trim1 trim0 iset istack iamp vcc gnd

* reference mirror, 19 : 7 : 4 NMOS units
* Long NMOS devices keep the 1.5 V drain of xnpg from adding 1.4% to every output.
* Each unit is its own instance, so that it draws its own mismatch.
xnref_0 iref iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnref_1 iref iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnref_2 iref iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnref_3 iref iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnref_4 iref iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnref_5 iref iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnref_6 iref iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnref_7 iref iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnref_8 iref iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnref_9 iref iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnref_10 iref iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnref_11 iref iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnref_12 iref iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnref_13 iref iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnref_14 iref iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnref_15 iref iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnref_16 iref iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnref_17 iref iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnref_18 iref iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnpg_0 pgate iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnpg_1 pgate iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnpg_2 pgate iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnpg_3 pgate iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnpg_4 pgate iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnpg_5 pgate iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnpg_6 pgate iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnamp_0 iamp iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnamp_1 iamp iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnamp_2 iamp iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u
xnamp_3 iamp iref gnd gnd sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=5u pd=5u

* PMOS unit reference, two units
xpref_0 pgate pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xpref_1 pgate pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u

* Darlington stack current, 11 units of iref * 7/38 (9.21 uA), 101 uA
xpstack_0 istack pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xpstack_1 istack pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xpstack_2 istack pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xpstack_3 istack pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xpstack_4 istack pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xpstack_5 istack pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xpstack_6 istack pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xpstack_7 istack pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xpstack_8 istack pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xpstack_9 istack pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xpstack_10 istack pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u

* unit array
* Units are separate instances so that each draws its own mismatch.
xufixed_0 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_1 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_2 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_3 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_4 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_5 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_6 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_7 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_8 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_9 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_10 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_11 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_12 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_13 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_14 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_15 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_16 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_17 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_18 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_19 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_20 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_21 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_22 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_23 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_24 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_25 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_26 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_27 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_28 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_29 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_30 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xufixed_31 dfixed pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xubit3_0 dbit3 pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xubit3_1 dbit3 pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xubit3_2 dbit3 pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xubit3_3 dbit3 pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xubit3_4 dbit3 pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xubit3_5 dbit3 pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xubit3_6 dbit3 pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xubit3_7 dbit3 pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xubit2_0 dbit2 pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xubit2_1 dbit2 pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xubit2_2 dbit2 pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xubit2_3 dbit2 pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xubit1_0 dbit1 pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xubit1_1 dbit1 pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xubit0_0 dbit0 pgate vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u

* switches
* The fixed 32 units pass through an always-on switch to match the drain voltage of the others.
xsfixed dfixed vcc iset gnd sg13_hv_nmos w=32u l=0.45u as=16p ad=16p ps=33u pd=33u
xsbit3 dbit3 trim3 iset gnd sg13_hv_nmos w=8u l=0.45u as=4p ad=4p ps=9u pd=9u
xsbit2 dbit2 trim2 iset gnd sg13_hv_nmos w=4u l=0.45u as=2p ad=2p ps=5u pd=5u
xsbit1 dbit1 trim1 iset gnd sg13_hv_nmos w=2u l=0.45u as=1p ad=1p ps=3u pd=3u
xsbit0 dbit0 trim0 iset gnd sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=2u pd=2u

.ends trim_dac
