outsw bench: return switch on-resistance and off capacitance
* Two copies of the cell, one in each setting. The on-resistance is taken at DC from a 1 mA
* test current, and the off capacitance from RET's admittance at f0 with RET biased at VDD
* through the bias resistor, as in the lower setting.
.include ../cells/outsw.spice

vdd vdd 0 {vdd}

* HIGH SETTING
xon outon reton rfouton vdd 0 0 outsw
ion 0 reton dc 1m
rloadon rfouton 0 50
rdcon outon 0 1meg

* LOWER SETTING
xoff outoff retoff rfoutoff 0 vdd 0 outsw
ioff 0 retoff dc 0 ac 1
rloadoff rfoutoff 0 50
rdcoff outoff 0 1meg

.control
set num_threads=1
save reton retoff
op
let ron_ohm = v(reton) / 1e-3
echo "ron_ohm = $&ron_ohm"
ac lin 1 2.44e9 2.44e9
let coff_pf = imag(1 / v(retoff)) / (2 * pi * 2.44e9) * 1e12
echo "coff_pf = $&coff_pf"
.endc
.end
