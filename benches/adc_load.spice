.subckt adc_load OUT ADC VCM TRACK TRACKB RESET RESETB VSS VDDA
* Track switch: a kit transmission gate into the 2 pF sampling capacitor.
xtn OUT TRACK ADC VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp OUT TRACKB ADC VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The capacitor is returned to VCM before each track, as a converter that reuses its array would.
xrn ADC RESET VCM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp ADC RESETB VCM VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs ADC VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
.ends adc_load
