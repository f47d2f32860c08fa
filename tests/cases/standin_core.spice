* standin_core: Q1 and its replica for the trim's stand-in top

.subckt standin_core vcc1 nset e1 gnd
* Q1 as four repeated instances, emitters to the coil
xq1a vcc1 nset e1 gnd npn13G2
xq1b vcc1 nset e1 gnd npn13G2
xq1c vcc1 nset e1 gnd npn13G2
xq1d vcc1 nset e1 gnd npn13G2

* replica, diode connected
xqra nset nset gnd gnd npn13G2
xqrb nset nset gnd gnd npn13G2
xqrc nset nset gnd gnd npn13G2
xqrd nset nset gnd gnd npn13G2
.ends standin_core
