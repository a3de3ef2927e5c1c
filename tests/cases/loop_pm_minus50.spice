* Ideal regulator loop for the stb bench: a phase margin of -50 deg at 100 kHz
.subckt rfc_ldo vdd vss vref vout vsense
.param gain={1000/ratio} first_pole=860 second_pole=36.3k two_pi=6.283185307

* divider of the cell's ratio from bench.inc, 280 kOhm in all; the gain keeps
* gain times ratio at 1000, the loop gain that the poles below were set for
rtop vsense fb {280k*(1 - ratio)}
rbottom fb vss {280k*ratio}

* error amplifier and its three poles, the last two coincident
eamp amp vss vref fb {gain}
gfirst vss first amp vss 1m
rfirst first vss 1k
cfirst first vss {1/(two_pi*first_pole*1k)}
gsecond vss second first vss 1m
rsecond second vss 1k
csecond second vss {1/(two_pi*second_pole*1k)}
gthird vss third second vss 1m
rthird third vss 1k
cthird third vss {1/(two_pi*second_pole*1k)}

* The 10 Ohm output resistance puts the output pole at 16 MHz with the bench's
* 1 nF, far above the crossover.
eout drive vss third vss 1
rout drive vout 10
.ends rfc_ldo
