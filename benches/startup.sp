* rfc_ldo start-up from a 10 us supply ramp into a resistive load
* Zeros stand until bench.inc is read, so that a value it lacks fails the check.
.param vout_nom=0 vref_nom=0 ratio=0
.include $ROOT/build/design/sky130/bench.inc
.csparam vout_nom={vout_nom} vref_nom={vref_nom} ratio={ratio}
.param vdd=1.8 iload=1m

* The load is a resistor that draws iload at vout_nom, because an ideal sink
* would pull vout below ground while the supply is still at zero.
vdd vdd 0 pwl(0 0 10u {vdd})
vref vref 0 {vref_nom}
xdut vdd 0 vref vout vout rfc_ldo
rload vout 0 {vout_nom/iload}
cout vout 0 1n

.control
if vout_nom le 0 | ratio le 0 | abs(vref_nom - ratio*vout_nom) gt 1m*vout_nom
  echo "Error: $ROOT/build/design/sky130/bench.inc holds no consistent vout_nom, vref_nom and ratio"
  quit 1
end

tran 20n 250u 0 100n

meas tran vout_end find v(vout) at=250u
if abs(vout_end - vout_nom) ge 20m*vout_nom
  echo "Error: vout ends the run at $&vout_end V, outside 2 % of $&vout_nom V"
  quit 1
end

* last time vout crosses into the 2 % band, from the start of the ramp
let band_excess = abs(v(vout) - vout_nom) - 20m*vout_nom
meas tran settle_s when band_excess=0 cross=last
let t_settle_us = 1e6*settle_s
print t_settle_us
.endc
.end
