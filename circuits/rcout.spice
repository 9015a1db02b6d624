.subckt rcout V2 OUT VSS

* LADDER
xr1 V2 MID VSS sky130_fd_pr__res_high_po w=1 l=8.7   $ 3.2 kohm at 27 C with its contacts, with 30 pF the first pole near 1.7 MHz
xr2 MID OUT VSS sky130_fd_pr__res_high_po w=1 l=4.35   $ 1.8 kohm, low enough that OUT draws the converter's kick from MID

* MIDDLE CAPACITOR
* 30 pF, the area of 300 units of 100 fF. Its charge refills the converter's kick while the first pole
* filters V2's steps and spikes. Plates near the largest MIM size, because 500 unit instances made up
* some 40 % of every chain run's time. At the low and high capacitance corners the plates' edge
* bias moves them about 2 % less than units would, which the model's unit-based figure ignores.
xcm1 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55   $ 17 plates
xcm2 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xcm3 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xcm4 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xcm5 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xcm6 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xcm7 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xcm8 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xcm9 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xcm10 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xcm11 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xcm12 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xcm13 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xcm14 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xcm15 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xcm16 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xcm17 MID VSS sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55

* OUTPUT CAPACITOR
* 20 pF, the area of 200 units, top plate on OUT
xco1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.99   $ 11 plates
xco2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.99
xco3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.99
xco4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.99
xco5 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.99
xco6 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.99
xco7 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.99
xco8 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.99
xco9 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.99
xco10 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.99
xco11 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.99

Cwmid MID VSS 30f
Cwout OUT VSS 20f
.ends rcout
