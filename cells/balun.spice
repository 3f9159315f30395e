* Output balun, lumped coupled-coil model at Q = 12. It stays a model until it is drawn.
* L_CM = L_h (1 - k12) + 2 L_tap resonates with the drain shunt capacitance at 2 f0, and the
* secondary with its tuning MIM sets the differential load at each drain.
* The load is set near 70 ohm at tt. The tuning MIM grows by about 12% at cap high, which takes
* it to about 79 ohm at the slow corners, and the lower resistance brings the drain closer to zero
* volts when the switch turns on.
.subckt balun DP DN CT OUT VSS
.param f0=2.44e9 q=12 w0={2*3.14159265359*f0}
.param lh=4.5n                $ primary half, sets the drain load with ls and the tuning MIM
.param ls=1.117n              $ secondary, transforms 50 ohm up to about 70 + j120 ohm a drain
.param lt=0.3n                $ center tap, L_CM = 2.62 + 0.6 nH against about 330 fF of shunt at 4.88 GHz
.param k=0.8                  $ each half to the secondary
.param k12=0.417              $ half to half, sets L_CM; above 2 k^2 - 1 = 0.28, so the matrix is positive definite
.param wt=28.35               $ tuning MIM side, 1.62 pF at 2 fF/um2

* PRIMARY HALVES
lpa DP pa {lh}
rpa pa MID {w0*lh/q}
lpb MID pb {lh}
rpb pb DN {w0*lh/q}

* SECONDARY
lsec OUT sa {ls}
rsec sa VSS {w0*ls/q}

* CENTER TAP
ltap CT ta {lt}
rtap ta MID {w0*lt/q}

* COUPLING
kab lpa lpb {k12}
kas lpa lsec {k}
kbs lpb lsec {k}

* SECONDARY TUNING
xtune OUT VSS sky130_fd_pr__cap_mim_m3_1 w={wt} l={wt}    $ tunes the secondary at f0
.ends balun
