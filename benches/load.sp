* rfc_ldo output deviation at 1, 5, 10 and 20 mA
* Zeros stand until bench.inc is read, so that a value it lacks fails the check.
.param vout_nom=0 vref_nom=0 ratio=0
.include $ROOT/build/design/sky130/bench.inc
.csparam vout_nom={vout_nom} vref_nom={vref_nom} ratio={ratio}
.param vdd=1.8
.option itl1=500 nodedamping

vdd vdd 0 {vdd}
vref vref 0 {vref_nom}
xdut vdd 0 vref vout vout rfc_ldo
iload vout 0 1m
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
* because Newton from the node set can overflow on the way. A point that does
* not regulate is solved again with source stepping alone, then with Newton
* first.
* A point regulates when the tap and the output, referred to the tap by the
* divider's nominal ratio, each sit within 20 mV of vref.
foreach current 1m 5m 10m 20m
  alter iload dc = $current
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
    op
    if max(abs(v(xdut.fb) - vref_nom), abs(ratio*v(vout) - vref_nom)) lt 20m
      break
    end
  end
  if max(abs(v(xdut.fb) - vref_nom), abs(ratio*v(vout) - vref_nom)) ge 20m
    echo "Error: no regulating operating point at $current A (vout $&v(vout) V, fb $&v(xdut.fb) V)"
    quit 1
  end

  let vout_dev_pct = 100*(v(vout) - vout_nom)/vout_nom
  print vout_dev_pct
end
.endc
.end
