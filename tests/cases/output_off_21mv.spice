* Cell whose tap is held at vref while its output, referred to the tap by the
* divider's ratio, sits 21 mV above vref without load; the benches' test of
* regulation allows 20 mV. The output's 0.1 Ohm of source resistance takes
* 0.7 mV off at 20 mA, and with the divider's top leg gives the stb bench's
* probes finite impedances.
.subckt rfc_ldo vdd vss vref vout vsense
.param off=21m
efb fb vss vref vss 1
rtop vsense fb {280k*(1 - ratio)}
edrive drive vss vref vss {(vref_nom + off)/(vref_nom*ratio)}
rout drive vout 0.1
.ends rfc_ldo
