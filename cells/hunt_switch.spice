.subckt hunt_switch RFIN EN LP RFOUT VDD VSS
xen EN LP ena enb sega segb lpa vbp vbn vbps vbns VDD VSS enbias
xin RFIN buf ena enb VDD VSS inbuf
xpd buf_in inp_out inn_out inps_out inns_out ena enb segb VDD VSS predrv
xwire buf buf_in inp_out inp inn_out inn inps_out inps inns_out inns VSS routes
xsw inp inn inps inns vbp vbn vbps vbns dp dn VDD VSS swcore
xbal dp dn VDD out ret VSS balun
xout out ret RFOUT sega lpa VSS outsw
.ends hunt_switch

* WIRE ESTIMATES
* inbuf sits beside predrv and predrv above swcore. Each route is a pi of the kit's met2
* resistor and its capacitance to substrate from the Magic tech file's met2 coefficients
* (17.5 aF/um2 area, 37.76 aF/um each edge). The drain routes are drawn in the balun.
.subckt routes BUF BUF_IN INP_OUT INP INN_OUT INN INPS_OUT INPS INNS_OUT INNS VSS
rbuf BUF BUF_IN sky130_fd_pr__res_generic_m2 w=0.3 l=40    $ 40 um at 0.3 um, about 17 ohm
cbuf1 BUF VSS 1.6f                                          $ half of 3.2 fF
cbuf2 BUF_IN VSS 1.6f
rinp INP_OUT INP sky130_fd_pr__res_generic_m2 w=1 l=80      $ 80 um at 1 um to the last driver, about 10 ohm
cinp1 INP_OUT VSS 3.7f                                      $ half of 7.4 fF
cinp2 INP VSS 3.7f
rinn INN_OUT INN sky130_fd_pr__res_generic_m2 w=1 l=80
cinn1 INN_OUT VSS 3.7f
cinn2 INN VSS 3.7f
rinps INPS_OUT INPS sky130_fd_pr__res_generic_m2 w=1 l=80
cinps1 INPS_OUT VSS 3.7f
cinps2 INPS VSS 3.7f
rinns INNS_OUT INNS sky130_fd_pr__res_generic_m2 w=1 l=80
cinns1 INNS_OUT VSS 3.7f
cinns2 INNS VSS 3.7f
.ends routes
