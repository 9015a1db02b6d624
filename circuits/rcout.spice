.subckt rcout V2 OUT VSS

* LADDER
xr1 V2 MID VSS sky130_fd_pr__res_high_po w=1 l=8.7   $ 3.2 kohm at 27 C with its contacts, with 30 pF the first pole near 1.7 MHz
xr2 MID OUT VSS sky130_fd_pr__res_high_po w=1 l=4.35   $ 1.8 kohm, low enough that OUT draws the converter's kick from MID

* MIDDLE CAPACITOR
* 300 units of 100 fF. Its charge refills the converter's kick while the first pole filters V2's steps and spikes.
xcm1 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm2 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm3 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm4 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm5 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm6 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm7 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm8 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm9 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm10 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm11 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm12 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm13 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm14 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm15 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm16 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm17 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm18 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm19 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm20 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm21 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm22 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm23 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm24 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm25 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm26 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm27 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm28 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm29 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm30 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm31 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm32 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm33 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm34 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm35 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm36 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm37 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm38 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm39 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm40 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm41 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm42 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm43 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm44 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm45 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm46 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm47 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm48 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm49 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm50 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm51 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm52 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm53 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm54 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm55 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm56 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm57 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm58 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm59 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm60 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm61 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm62 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm63 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm64 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm65 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm66 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm67 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm68 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm69 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm70 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm71 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm72 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm73 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm74 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm75 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm76 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm77 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm78 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm79 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm80 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm81 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm82 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm83 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm84 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm85 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm86 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm87 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm88 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm89 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm90 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm91 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm92 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm93 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm94 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm95 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm96 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm97 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm98 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm99 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm100 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm101 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm102 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm103 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm104 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm105 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm106 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm107 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm108 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm109 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm110 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm111 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm112 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm113 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm114 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm115 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm116 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm117 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm118 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm119 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm120 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm121 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm122 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm123 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm124 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm125 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm126 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm127 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm128 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm129 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm130 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm131 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm132 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm133 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm134 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm135 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm136 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm137 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm138 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm139 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm140 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm141 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm142 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm143 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm144 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm145 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm146 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm147 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm148 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm149 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm150 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm151 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm152 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm153 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm154 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm155 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm156 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm157 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm158 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm159 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm160 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm161 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm162 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm163 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm164 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm165 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm166 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm167 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm168 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm169 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm170 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm171 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm172 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm173 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm174 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm175 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm176 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm177 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm178 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm179 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm180 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm181 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm182 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm183 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm184 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm185 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm186 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm187 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm188 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm189 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm190 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm191 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm192 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm193 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm194 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm195 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm196 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm197 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm198 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm199 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm200 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm201 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm202 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm203 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm204 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm205 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm206 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm207 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm208 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm209 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm210 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm211 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm212 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm213 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm214 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm215 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm216 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm217 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm218 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm219 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm220 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm221 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm222 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm223 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm224 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm225 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm226 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm227 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm228 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm229 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm230 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm231 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm232 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm233 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm234 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm235 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm236 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm237 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm238 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm239 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm240 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm241 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm242 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm243 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm244 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm245 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm246 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm247 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm248 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm249 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm250 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm251 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm252 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm253 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm254 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm255 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm256 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm257 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm258 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm259 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm260 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm261 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm262 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm263 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm264 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm265 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm266 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm267 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm268 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm269 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm270 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm271 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm272 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm273 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm274 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm275 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm276 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm277 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm278 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm279 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm280 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm281 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm282 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm283 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm284 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm285 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm286 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm287 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm288 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm289 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm290 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm291 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm292 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm293 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm294 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm295 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm296 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm297 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm298 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm299 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcm300 MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* OUTPUT CAPACITOR
* 200 units of 100 fF, top plate on OUT
xco1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco5 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco6 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco7 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco8 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco9 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco10 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco11 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco12 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco13 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco14 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco15 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco16 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco17 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco18 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco19 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco20 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco21 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco22 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco23 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco24 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco25 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco26 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco27 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco28 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco29 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco30 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco31 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco32 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco33 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco34 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco35 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco36 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco37 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco38 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco39 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco40 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco41 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco42 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco43 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco44 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco45 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco46 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco47 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco48 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco49 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco50 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco51 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco52 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco53 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco54 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco55 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco56 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco57 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco58 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco59 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco60 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco61 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco62 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco63 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco64 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco65 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco66 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco67 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco68 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco69 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco70 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco71 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco72 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco73 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco74 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco75 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco76 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco77 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco78 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco79 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco80 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco81 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco82 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco83 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco84 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco85 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco86 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco87 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco88 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco89 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco90 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco91 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco92 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco93 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco94 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco95 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco96 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco97 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco98 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco99 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco100 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco101 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco102 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco103 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco104 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco105 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco106 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco107 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco108 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco109 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco110 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco111 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco112 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco113 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco114 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco115 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco116 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco117 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco118 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco119 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco120 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco121 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco122 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco123 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco124 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco125 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco126 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco127 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco128 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco129 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco130 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco131 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco132 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco133 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco134 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco135 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco136 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco137 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco138 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco139 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco140 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco141 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco142 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco143 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco144 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco145 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco146 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco147 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco148 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco149 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco150 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco151 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco152 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco153 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco154 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco155 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco156 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco157 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco158 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco159 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco160 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco161 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco162 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco163 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco164 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco165 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco166 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco167 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco168 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco169 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco170 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco171 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco172 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco173 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco174 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco175 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco176 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco177 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco178 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco179 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco180 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco181 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco182 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco183 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco184 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco185 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco186 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco187 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco188 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco189 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco190 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco191 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco192 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco193 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco194 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco195 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco196 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco197 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco198 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco199 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xco200 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

Cwmid MID VSS 30f
Cwout OUT VSS 20f
.ends rcout
