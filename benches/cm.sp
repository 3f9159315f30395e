cm bench: common-mode impedance at the drains
* Both switches are held off and the drains are driven in common mode. The impedance peak
* is the class-E/F2 open circuit, which must sit at 2 f0 = 4.88 GHz.
.include ../cells/swcore.spice
.include ../cells/balun.spice

vdd vdd 0 {vdd}
vin in 0 {vdd}
rgp vbp 0 4k
rgn vbn 0 4k
xsw in in in in vbp vbn vbp vbn dp dn vdd 0 swcore
xbal dp dn vdd out 0 0 balun
rload out 0 50

* COMMON-MODE DRIVE
* Equal 1 A currents into both drains; v(dp) is then the common-mode impedance of one drain
* in parallel with its twin, so the peak frequency is that of a single drain.
icmp 0 dp dc 0 ac 1
icmn 0 dn dc 0 ac 1

.control
set num_threads=1
option rshunt=1e12
ac lin 801 3e9 7e9
let zcm = mag(v(dp))
wrdata cm.dat zcm
let slope = deriv(zcm)
let fpeak = 0
meas ac fpeak when slope=0 fall=1
if fpeak > 3e9
  let fpeak_ghz = fpeak/1e9
  echo "fpeak_ghz = $&fpeak_ghz"
else
  echo "cm: no impedance peak between 3 and 7 GHz"
end
.endc
.end
