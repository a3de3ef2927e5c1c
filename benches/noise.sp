* rfc_ldo output noise from 10 Hz to 100 kHz at iload
* Zeros stand until bench.inc is read, so that a value it lacks fails the check.
.param vout_nom=0 vref_nom=0 ratio=0
.include $ROOT/build/design/sky130/bench.inc
.csparam vout_nom={vout_nom} vref_nom={vref_nom} ratio={ratio}
.param vdd=1.8 iload=20m
.option itl1=500 nodedamping keepopinfo

vdd vdd 0 {vdd}
vref vref 0 {vref_nom} ac 1
xdut vdd 0 vref vout vsense rfc_ldo
iload vout 0 {iload}
cout vout 0 1n
.nodeset v(vout)={vout_nom} v(xdut.fb)={vref_nom}

* The kit's res_xhigh_po has no thermal noise in ngspice, so the divider's is
* added here. rdivider is set from the operating point, and edivider puts its
* noise voltage in series between vout and vsense without carrying any DC.
edivider vsense vout divider_noise 0 1
rdivider divider_noise 0 1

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
  echo "Error: no regulating operating point (vout $&v(vout) V, fb $&v(xdut.fb) V)"
  quit 1
end

* divider noise source, sqrt(4kT Rf Rin/(Rf + Rin)) over Rin/(Rf + Rin)
let divider_current = -i(edivider)
let rf = (v(vsense) - v(xdut.fb))/divider_current
let rin = v(xdut.fb)/divider_current
let divider_rf_kohm = rf/1k
let divider_rin_kohm = rin/1k
print divider_rf_kohm divider_rin_kohm
let noise_resistance = rf*rin/(rf + rin)*((rf + rin)/rin)^2
alter @rdivider[resistance] = noise_resistance

* density of the added source alone
noise v(vsense, vout) vref lin 1 1k 1k
let divider_nv = 1e9*onoise_spectrum
print divider_nv

* output noise, checked on the analysis's own operating point
noise v(vout) vref dec 20 10 100k 1
let vn_uvrms = 1e6*onoise_total
let vn_divider_uvrms = 1e6*onoise_total_rdivider
set total_plot = $curplot
setplot previous
setplot previous
if max(abs(v(xdut.fb) - vref_nom), abs(ratio*v(vout) - vref_nom)) ge 20m
  echo "Error: no regulating operating point under the noise analysis (fb $&v(xdut.fb) V)"
  quit 1
end
setplot $total_plot
print vn_uvrms vn_divider_uvrms
.endc
.end
