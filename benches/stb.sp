* rfc_ldo loop gain at iload by a Tian probe between vout and vsense
* Zeros stand until bench.inc is read, so that a value it lacks fails the check.
.param vout_nom=0 vref_nom=0 ratio=0
.include $ROOT/build/design/sky130/bench.inc
.csparam vout_nom={vout_nom} vref_nom={vref_nom} ratio={ratio}
.param vdd=1.8 iload=1m
.option itl1=500 nodedamping keepopinfo

vdd vdd 0 {vdd}
vref vref 0 {vref_nom}
xdut vdd 0 vref vout vsense rfc_ldo
vprobe vsense vout dc 0 ac 0
iprobe 0 vout dc 0 ac 0
iload vout 0 {iload}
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
* because Newton from the node set can overflow on the way. keepopinfo leaves
* each injection's own operating point in the plot before it. Both are checked,
* and one that does not regulate is solved again with source stepping alone,
* then with Newton first.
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

  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 1 1g
  let voltage_ratio = -v(vout)/v(vsense)
  set voltage_plot = $curplot
  setplot previous
  let voltage_fb_error = max(abs(v(xdut.fb) - vref_nom), abs(ratio*v(vout) - vref_nom))
  set voltage_op = $curplot

  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 1 1g
  let divider_current = -i(vprobe)
  let current_ratio = (1 - divider_current)/divider_current
  set current_plot = $curplot
  setplot previous
  let fb_error = max({$voltage_op}.voltage_fb_error, max(abs(v(xdut.fb) - vref_nom), abs(ratio*v(vout) - vref_nom)))
  if fb_error lt 20m
    break
  end
end
if fb_error ge 20m
  echo "Error: no regulating operating point (fb $&v(xdut.fb) V under current injection)"
  quit 1
end
setplot $current_plot

* Middlebrook's combination of the two injections
let loop = ({$voltage_plot}.voltage_ratio*current_ratio - 1)/({$voltage_plot}.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* The phase starts between -270 and 90 deg, so that a loop unstable at DC shows
* a negative margin too.
if loop_deg[0] gt 90
  let loop_deg = loop_deg - 360
end

* A second crossing of 0 dB would leave the margin at the first one meaningless.
let points = length(loop_db)
let above = loop_db gt 0
let crossings = mean(abs(above[1,points-1] - above[0,points-2]))*(points - 1)
if crossings ne 1
  echo "Error: the loop gain crosses 0 dB $&crossings times"
  quit 1
end

meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg at=ugf_hz
meas ac f180_hz when loop_deg=-180 fall=1
meas ac gain_at_f180 find loop_db at=f180_hz
let pm_deg = 180 + phase_at_ugf
let gm_db = -gain_at_f180
print pm_deg gm_db
.endc
.end
