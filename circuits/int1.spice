.subckt int1 VDDA VSS IB1 VCM P1 P1B P1E P1EB P2 P2B P2E P2EB DL V2 V1

* AMPLIFIER
* The loop bench breaks the loop across xrg. With the input gate it makes a pole above 1 GHz.
xota VDDA VSS IB1 VCM SI V1 ota
xrg S SI VSS sky130_fd_pr__res_high_po w=2 l=0.51 $ about 300 ohm, the shortest body the generator draws within poly.1a

* OFFSET SAMPLING
* The switch returns S to V1 in P1E with its bootstrap fed from VCM, so the boost charge never
* comes out of the summing node or the amplifier's output.
xscds VDDA VSS P1E VCM V1 S bswr

* INTEGRATING ARRAY
* C_A stays on S and its bottom plate Y is switched to V1 instead of a switch at S. Y floats
* in P1 and holds the state while the amplifier is in unity feedback.
xsy VDDA VSS P2E VCM V1 Y bswr $ bootstrap from VCM, as xscds
xca1 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ C_A, 440 units
xca2 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca3 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca4 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca5 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca6 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca7 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca8 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca9 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca10 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca11 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca12 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca13 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca14 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca15 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca16 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca17 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca18 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca19 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca20 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca21 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca22 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca23 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca24 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca25 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca26 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca27 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca28 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca29 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca30 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca31 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca32 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca33 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca34 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca35 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca36 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca37 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca38 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca39 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca40 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca41 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca42 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca43 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca44 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca45 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca46 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca47 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca48 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca49 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca50 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca51 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca52 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca53 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca54 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca55 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca56 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca57 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca58 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca59 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca60 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca61 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca62 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca63 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca64 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca65 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca66 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca67 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca68 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca69 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca70 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca71 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca72 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca73 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca74 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca75 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca76 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca77 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca78 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca79 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca80 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca81 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca82 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca83 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca84 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca85 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca86 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca87 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca88 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca89 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca90 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca91 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca92 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca93 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca94 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca95 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca96 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca97 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca98 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca99 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca100 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca101 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca102 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca103 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca104 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca105 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca106 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca107 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca108 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca109 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca110 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca111 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca112 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca113 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca114 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca115 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca116 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca117 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca118 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca119 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca120 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca121 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca122 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca123 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca124 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca125 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca126 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca127 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca128 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca129 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca130 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca131 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca132 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca133 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca134 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca135 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca136 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca137 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca138 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca139 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca140 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca141 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca142 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca143 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca144 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca145 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca146 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca147 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca148 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca149 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca150 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca151 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca152 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca153 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca154 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca155 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca156 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca157 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca158 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca159 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca160 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca161 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca162 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca163 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca164 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca165 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca166 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca167 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca168 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca169 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca170 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca171 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca172 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca173 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca174 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca175 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca176 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca177 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca178 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca179 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca180 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca181 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca182 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca183 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca184 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca185 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca186 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca187 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca188 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca189 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca190 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca191 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca192 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca193 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca194 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca195 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca196 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca197 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca198 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca199 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca200 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca201 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca202 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca203 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca204 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca205 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca206 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca207 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca208 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca209 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca210 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca211 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca212 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca213 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca214 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca215 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca216 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca217 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca218 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca219 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca220 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca221 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca222 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca223 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca224 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca225 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca226 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca227 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca228 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca229 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca230 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca231 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca232 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca233 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca234 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca235 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca236 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca237 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca238 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca239 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca240 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca241 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca242 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca243 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca244 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca245 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca246 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca247 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca248 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca249 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca250 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca251 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca252 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca253 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca254 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca255 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca256 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca257 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca258 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca259 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca260 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca261 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca262 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca263 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca264 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca265 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca266 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca267 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca268 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca269 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca270 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca271 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca272 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca273 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca274 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca275 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca276 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca277 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca278 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca279 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca280 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca281 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca282 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca283 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca284 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca285 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca286 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca287 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca288 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca289 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca290 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca291 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca292 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca293 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca294 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca295 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca296 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca297 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca298 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca299 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca300 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca301 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca302 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca303 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca304 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca305 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca306 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca307 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca308 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca309 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca310 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca311 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca312 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca313 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca314 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca315 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca316 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca317 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca318 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca319 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca320 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca321 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca322 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca323 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca324 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca325 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca326 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca327 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca328 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca329 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca330 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca331 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca332 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca333 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca334 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca335 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca336 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca337 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca338 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca339 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca340 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca341 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca342 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca343 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca344 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca345 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca346 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca347 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca348 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca349 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca350 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca351 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca352 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca353 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca354 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca355 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca356 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca357 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca358 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca359 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca360 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca361 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca362 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca363 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca364 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca365 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca366 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca367 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca368 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca369 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca370 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca371 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca372 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca373 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca374 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca375 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca376 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca377 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca378 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca379 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca380 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca381 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca382 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca383 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca384 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca385 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca386 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca387 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca388 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca389 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca390 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca391 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca392 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca393 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca394 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca395 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca396 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca397 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca398 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca399 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca400 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca401 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca402 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca403 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca404 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca405 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca406 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca407 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca408 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca409 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca410 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca411 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca412 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca413 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca414 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca415 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca416 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca417 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca418 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca419 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca420 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca421 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca422 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca423 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca424 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca425 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca426 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca427 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca428 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca429 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca430 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca431 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca432 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca433 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca434 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca435 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca436 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca437 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca438 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca439 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xca440 S Y sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* DAC INPUT
xcdac1 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ C_dac, 33 units, DC gain 33/16
xcdac2 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac3 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac4 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac5 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac6 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac7 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac8 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac9 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac10 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac11 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac12 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac13 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac14 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac15 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac16 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac17 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac18 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac19 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac20 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac21 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac22 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac23 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac24 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac25 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac26 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac27 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac28 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac29 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac30 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac31 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac32 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdac33 S DL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* V2 FEEDBACK
xsf1 VDDA VSS P1 VCM VCM F bswr
xsf2 VDDA VSS P2 V2 V2 F bswr
xcfb1 S F sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ C_fb, 16 units
xcfb2 S F sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfb3 S F sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfb4 S F sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfb5 S F sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfb6 S F sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfb7 S F sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfb8 S F sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfb9 S F sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfb10 S F sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfb11 S F sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfb12 S F sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfb13 S F sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfb14 S F sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfb15 S F sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfb16 S F sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* DAMPING
xsd1 VDDA VSS P1 VCM VCM D bswr
xsd2 VDDA VSS P2 V1 V1 D bswr
xcd1 S D sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ C_d, 20 units for Q = 0.707
xcd2 S D sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcd3 S D sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcd4 S D sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcd5 S D sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcd6 S D sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcd7 S D sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcd8 S D sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcd9 S D sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcd10 S D sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcd11 S D sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcd12 S D sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcd13 S D sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcd14 S D sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcd15 S D sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcd16 S D sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcd17 S D sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcd18 S D sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcd19 S D sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcd20 S D sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* WIRE LOADS
CwS S VSS 60f
CwY Y VSS 880f $ bottom plates of C_A, 2 fF a unit
CwDL DL VSS 66f $ bottom plates of C_dac
CwF F VSS 32f $ bottom plates of C_fb
CwD D VSS 40f $ bottom plates of C_d
CwV1 V1 VSS 30f
.ends int1
