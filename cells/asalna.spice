* asalna: 3.1 to 10.6 GHz UWB low-noise amplifier, top level

.subckt asalna rf_in rf_out vcc vcc1 gnd iref trim3 trim2 trim1 trim0
xladder rf_in b1 gnd input_ladder
xcore b1 e1 lpk1 vcc lpk rf_out bias x vref istack gnd rf_core

* off-core coils
xle e1 gnd gnd coil l=0.32n
xlpk vcc lpk gnd coil l=0.3n
xlpk1 vcc1 lpk1 gnd coil l=1.8n
xcwb1 b1 gnd cparasitic c=20f
xcwe1 e1 gnd cparasitic c=10f
xcwlpk lpk gnd cparasitic c=10f
xcwlpk1 lpk1 gnd cparasitic c=10f
xcwout rf_out gnd cparasitic c=15f

* bias loop
xamp x vref bias iamp vcc gnd bias_opamp
xdac iref trim3 trim2 trim1 trim0 x istack iamp vcc gnd trim_dac
.ends asalna
