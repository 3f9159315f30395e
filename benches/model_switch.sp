model switch bench: drain current and drain capacitance of swcore against gate voltage
.include ../cells/swcore.spice

* Every last driver pulls low, so each coupling MIM is grounded at its driver end and the
* active segments' gates follow vgp and vgn. The second pair of MIMs is the drain's shunt stack
* alone, sized from the cell by the model, so that the switch's own part of the capacitance is
* known. The model sets shunt_side and f0.
.csparam f0={f0}
vdd vdd 0 {vdd}
vin in 0 {vdd}
vgp vbp 0 0
vgn vbn 0 0
vdp dp 0 0 ac 1
vdn dn 0 0

* LP, static: 0 for the high setting, where the switched segments' gates follow the active
* ones, 1 for the lower setting, where they sit at VSS and only their Cout is left on the drain
.param lp=0
egps vbps 0 vbp 0 {1-lp}
egns vbns 0 vbn 0 {1-lp}
xsw in in in in vbp vbn vbps vbns dp dn vdd 0 swcore

* SHUNT STACK ALONE
vsh sh 0 0 ac 1
xsh1 sh shm sky130_fd_pr__cap_mim_m3_1 w={shunt_side} l={shunt_side}
xsh2 shm 0 sky130_fd_pr__cap_mim_m3_1 w={shunt_side} l={shunt_side}

.control
set num_threads=1
option rshunt=1e12
let w0 = 2*pi*f0

* CHANNEL
* Drain sweep inside, gate sweep outside; the source current is the switch current negated.
* The gate reaches 2.61 V at fast_hot with the gate bias 0.7 V over threshold, past the 2.6 V
* that this sweep once stopped at, so it runs to 3.0 V.
dc vdp 0 5.5 0.05 vgp 0 3.0 0.05
wrdata switch_iv.dat -i(vdp) v(vbp)

* DRAIN CAPACITANCE
* One AC point at f0 at each bias; the current into the drain is j w C.
alter vdp ac = 1
foreach vg 0 0.25 0.5 0.75
  alter vgp dc = $vg
  foreach vd 0 0.25 0.5 0.75 1 1.25 1.5 1.75 2 2.25 2.5 2.75 3 3.25 3.5 3.75 4 4.25 4.5 4.75 5 5.25 5.5
    alter vdp dc = $vd
    alter vsh dc = $vd
    ac lin 1 $&f0 $&f0
    let cdrain = -imag(i(vdp))/w0
    let cshunt = -imag(i(vsh))/w0
    echo "capacitance $vg $vd $&cdrain $&cshunt"
  end
end
.endc
.end
