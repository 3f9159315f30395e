balun bench: drain impedance and insertion loss at f0, differential drive
.include ../cells/balun.spice

vdd vdd 0 {vdd}
xbal dp dn vdd out 0 0 balun
rload out 0 50

* DIFFERENTIAL DRIVE
* 1 A into DP and 1 A out of DN, so the drain impedances are v(dp) and -v(dn).
idp 0 dp dc 0 ac 1
idn dn 0 dc 0 ac 1

.control
set num_threads=1
option rshunt=1e12

* 10 MHz steps, so f0 is a grid point
ac lin 101 1.94e9 2.94e9
let zdp_re = real(v(dp))
let zdp_im = imag(v(dp))
let zdn_re = -real(v(dn))
let zdn_im = -imag(v(dn))
let pdrain = 0.5*(real(v(dp)) - real(v(dn)))
let pload = 0.5*mag(v(out))*mag(v(out))/50
let il = 10*log10(pdrain/pload)

* FIGURES AT F0
* A failed meas keeps the value it had, so each starts far out of range.
let zdp_re_ohm = -1e30
let zdp_im_ohm = -1e30
let zdn_re_ohm = -1e30
let zdn_im_ohm = -1e30
let il_db = -1e30
meas ac zdp_re_ohm find zdp_re at=2.44e9
meas ac zdp_im_ohm find zdp_im at=2.44e9
meas ac zdn_re_ohm find zdn_re at=2.44e9
meas ac zdn_im_ohm find zdn_im at=2.44e9
meas ac il_db find il at=2.44e9
foreach figure zdp_re_ohm zdp_im_ohm zdn_re_ohm zdn_im_ohm il_db
  if $figure < -1e29
    echo "$figure = failed"
  end
end
.endc
.end
