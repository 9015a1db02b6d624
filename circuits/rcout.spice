.subckt rcout V2 OUT VSS

xr V2 OUT VSS sky130_fd_pr__res_high_po w=1 l=19.1   $ 6.6 kohm at 27 C, 1 um wide for its matching and current

* OUTPUT CAPACITOR
xc1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92   $ 100 units of 100 fF, top plate on OUT
xc2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc6 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc7 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc8 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc9 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc10 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc11 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc12 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc13 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc14 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc15 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc16 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc17 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc18 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc19 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc20 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc21 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc22 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc23 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc24 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc25 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc26 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc27 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc28 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc29 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc30 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc31 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc32 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc33 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc34 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc35 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc36 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc37 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc38 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc39 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc40 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc41 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc42 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc43 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc44 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc45 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc46 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc47 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc48 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc49 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc50 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc51 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc52 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc53 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc54 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc55 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc56 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc57 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc58 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc59 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc60 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc61 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc62 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc63 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc64 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc65 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc66 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc67 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc68 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc69 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc70 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc71 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc72 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc73 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc74 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc75 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc76 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc77 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc78 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc79 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc80 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc81 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc82 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc83 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc84 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc85 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc86 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc87 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc88 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc89 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc90 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc91 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc92 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc93 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc94 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc95 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc96 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc97 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc98 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc99 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc100 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

Cwout OUT VSS 20f
.ends rcout
