* True capacitance of kit MIM cells

* step each reference capacitor by 1 V at 10 ns; the charge drawn is its capacitance
vtc tc_s 0 pwl(0 0 10n 0 11n 1)
.csparam charge_from=5n
.csparam charge_to=20n
vtc10 tc_s tc10 0
xtc10 tc10 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(10/2)-0.15} l={sqrt(10/2)-0.15}
vtc15 tc_s tc15 0
xtc15 tc15 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(15/2)-0.15} l={sqrt(15/2)-0.15}
vtc20 tc_s tc20 0
xtc20 tc20 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(20/2)-0.15} l={sqrt(20/2)-0.15}
vtc25 tc_s tc25 0
xtc25 tc25 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(25/2)-0.15} l={sqrt(25/2)-0.15}
vtc30 tc_s tc30 0
xtc30 tc30 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(30/2)-0.15} l={sqrt(30/2)-0.15}
vtc35 tc_s tc35 0
xtc35 tc35 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(35/2)-0.15} l={sqrt(35/2)-0.15}
vtc40 tc_s tc40 0
xtc40 tc40 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(40/2)-0.15} l={sqrt(40/2)-0.15}
vtc45 tc_s tc45 0
xtc45 tc45 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(45/2)-0.15} l={sqrt(45/2)-0.15}
vtc50 tc_s tc50 0
xtc50 tc50 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(50/2)-0.15} l={sqrt(50/2)-0.15}
