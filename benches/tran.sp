* rfc_ldo load step from 1 to 20 mA and back, each in 1 us
* Zeros stand until bench.inc is read, so that a value it lacks fails the check.
.param vout_nom=0 vref_nom=0 ratio=0
.include $ROOT/build/design/sky130/bench.inc
.csparam vout_nom={vout_nom} vref_nom={vref_nom} ratio={ratio}
.param vdd=1.8
.option itl1=500 nodedamping

vdd vdd 0 {vdd}
vref vref 0 {vref_nom}
xdut vdd 0 vref vout vout rfc_ldo
iload vout 0 pwl(0 1m 2u 1m 3u 20m 11u 20m 12u 1m)
cout vout 0 1n
.nodeset v(vout)={vout_nom} v(xdut.fb)={vref_nom}

.control
if vout_nom le 0 | ratio le 0 | abs(vref_nom - ratio*vout_nom) gt 1m*vout_nom
  echo "Error: $ROOT/build/design/sky130/bench.inc holds no consistent vout_nom, vref_nom and ratio"
  quit 1
end

* The divider's resistance is an expression of its own voltage that turns
* negative near 200 V a unit, so Newton can settle with fb hundreds of volts
* away. Steps are damped, and the first solve goes straight to gmin stepping
* because Newton from the node set can overflow on the way. The first point of
* the run is its operating point, and one that does not regulate is solved again
* with source stepping alone, then with Newton first.
* A point regulates when the tap and the output, referred to the tap by the
* divider's nominal ratio, each sit within 20 mV of vref.
foreach method 1 2 3
  if $method eq 1
    optran 0 1 1 0 0 0
  end
  if $method eq 2
    optran 0 0 1 0 0 0
  end
  if $method eq 3
    optran 1 1 1 0 0 0
  end
  tran 5n 20u 0 10n
  let fb_start = v(xdut.fb)[0]
  let vout_start = v(vout)[0]
  if max(abs(fb_start - vref_nom), abs(ratio*vout_start - vref_nom)) lt 20m
    break
  end
end
if max(abs(fb_start - vref_nom), abs(ratio*vout_start - vref_nom)) ge 20m
  echo "Error: no regulating operating point (vout $&vout_start V, fb $&fb_start V)"
  quit 1
end

* undershoot on the rising step, overshoot on the falling one
meas tran vout_low_load find v(vout) at=2u
meas tran vout_min min v(vout) from=2u to=11u
meas tran vout_high_load find v(vout) at=11u
meas tran vout_max max v(vout) from=11u to=20u
let undershoot_mv = 1000*(vout_low_load - vout_min)
let overshoot_mv = 1000*(vout_max - vout_high_load)
print undershoot_mv overshoot_mv
.endc
.end
