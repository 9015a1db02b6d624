* rcout
.subckt rcout V2 OUT VSS
xr1 V2 OUT VSS sky130_fd_pr__res_high_po w=1 l=10
xc1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends rcout
