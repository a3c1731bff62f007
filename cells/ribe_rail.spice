* ribe_rail: RC filter from the 1.2 V logic rail to one side's local rail

.subckt ribe_rail vdd vlocal vss

* series arm, 5 ohm with its contacts at res_typ
* Low, so the rail droops by only about 15 mV when the chain starts drawing its 3 mA.
XR vdd vlocal vss rppd w=72u l=1.1u

* shunt arm, 480 x 7.7 pF = 3.7 nF, tau about 18 ns
* The kit's cmim cell allows at most 8 pF per instance, so the capacitor is
* built from many small units.
XC1 vlocal vss cap_cmim w=71.6u l=71.6u
XC2 vlocal vss cap_cmim w=71.6u l=71.6u
XC3 vlocal vss cap_cmim w=71.6u l=71.6u
XC4 vlocal vss cap_cmim w=71.6u l=71.6u
XC5 vlocal vss cap_cmim w=71.6u l=71.6u
XC6 vlocal vss cap_cmim w=71.6u l=71.6u
XC7 vlocal vss cap_cmim w=71.6u l=71.6u
XC8 vlocal vss cap_cmim w=71.6u l=71.6u
XC9 vlocal vss cap_cmim w=71.6u l=71.6u
XC10 vlocal vss cap_cmim w=71.6u l=71.6u
XC11 vlocal vss cap_cmim w=71.6u l=71.6u
XC12 vlocal vss cap_cmim w=71.6u l=71.6u
XC13 vlocal vss cap_cmim w=71.6u l=71.6u
XC14 vlocal vss cap_cmim w=71.6u l=71.6u
XC15 vlocal vss cap_cmim w=71.6u l=71.6u
XC16 vlocal vss cap_cmim w=71.6u l=71.6u
XC17 vlocal vss cap_cmim w=71.6u l=71.6u
XC18 vlocal vss cap_cmim w=71.6u l=71.6u
XC19 vlocal vss cap_cmim w=71.6u l=71.6u
XC20 vlocal vss cap_cmim w=71.6u l=71.6u
XC21 vlocal vss cap_cmim w=71.6u l=71.6u
XC22 vlocal vss cap_cmim w=71.6u l=71.6u
XC23 vlocal vss cap_cmim w=71.6u l=71.6u
XC24 vlocal vss cap_cmim w=71.6u l=71.6u
XC25 vlocal vss cap_cmim w=71.6u l=71.6u
XC26 vlocal vss cap_cmim w=71.6u l=71.6u
XC27 vlocal vss cap_cmim w=71.6u l=71.6u
XC28 vlocal vss cap_cmim w=71.6u l=71.6u
XC29 vlocal vss cap_cmim w=71.6u l=71.6u
XC30 vlocal vss cap_cmim w=71.6u l=71.6u
XC31 vlocal vss cap_cmim w=71.6u l=71.6u
XC32 vlocal vss cap_cmim w=71.6u l=71.6u
XC33 vlocal vss cap_cmim w=71.6u l=71.6u
XC34 vlocal vss cap_cmim w=71.6u l=71.6u
XC35 vlocal vss cap_cmim w=71.6u l=71.6u
XC36 vlocal vss cap_cmim w=71.6u l=71.6u
XC37 vlocal vss cap_cmim w=71.6u l=71.6u
XC38 vlocal vss cap_cmim w=71.6u l=71.6u
XC39 vlocal vss cap_cmim w=71.6u l=71.6u
XC40 vlocal vss cap_cmim w=71.6u l=71.6u
XC41 vlocal vss cap_cmim w=71.6u l=71.6u
XC42 vlocal vss cap_cmim w=71.6u l=71.6u
XC43 vlocal vss cap_cmim w=71.6u l=71.6u
XC44 vlocal vss cap_cmim w=71.6u l=71.6u
XC45 vlocal vss cap_cmim w=71.6u l=71.6u
XC46 vlocal vss cap_cmim w=71.6u l=71.6u
XC47 vlocal vss cap_cmim w=71.6u l=71.6u
XC48 vlocal vss cap_cmim w=71.6u l=71.6u
XC49 vlocal vss cap_cmim w=71.6u l=71.6u
XC50 vlocal vss cap_cmim w=71.6u l=71.6u
XC51 vlocal vss cap_cmim w=71.6u l=71.6u
XC52 vlocal vss cap_cmim w=71.6u l=71.6u
XC53 vlocal vss cap_cmim w=71.6u l=71.6u
XC54 vlocal vss cap_cmim w=71.6u l=71.6u
XC55 vlocal vss cap_cmim w=71.6u l=71.6u
XC56 vlocal vss cap_cmim w=71.6u l=71.6u
XC57 vlocal vss cap_cmim w=71.6u l=71.6u
XC58 vlocal vss cap_cmim w=71.6u l=71.6u
XC59 vlocal vss cap_cmim w=71.6u l=71.6u
XC60 vlocal vss cap_cmim w=71.6u l=71.6u
XC61 vlocal vss cap_cmim w=71.6u l=71.6u
XC62 vlocal vss cap_cmim w=71.6u l=71.6u
XC63 vlocal vss cap_cmim w=71.6u l=71.6u
XC64 vlocal vss cap_cmim w=71.6u l=71.6u
XC65 vlocal vss cap_cmim w=71.6u l=71.6u
XC66 vlocal vss cap_cmim w=71.6u l=71.6u
XC67 vlocal vss cap_cmim w=71.6u l=71.6u
XC68 vlocal vss cap_cmim w=71.6u l=71.6u
XC69 vlocal vss cap_cmim w=71.6u l=71.6u
XC70 vlocal vss cap_cmim w=71.6u l=71.6u
XC71 vlocal vss cap_cmim w=71.6u l=71.6u
XC72 vlocal vss cap_cmim w=71.6u l=71.6u
XC73 vlocal vss cap_cmim w=71.6u l=71.6u
XC74 vlocal vss cap_cmim w=71.6u l=71.6u
XC75 vlocal vss cap_cmim w=71.6u l=71.6u
XC76 vlocal vss cap_cmim w=71.6u l=71.6u
XC77 vlocal vss cap_cmim w=71.6u l=71.6u
XC78 vlocal vss cap_cmim w=71.6u l=71.6u
XC79 vlocal vss cap_cmim w=71.6u l=71.6u
XC80 vlocal vss cap_cmim w=71.6u l=71.6u
XC81 vlocal vss cap_cmim w=71.6u l=71.6u
XC82 vlocal vss cap_cmim w=71.6u l=71.6u
XC83 vlocal vss cap_cmim w=71.6u l=71.6u
XC84 vlocal vss cap_cmim w=71.6u l=71.6u
XC85 vlocal vss cap_cmim w=71.6u l=71.6u
XC86 vlocal vss cap_cmim w=71.6u l=71.6u
XC87 vlocal vss cap_cmim w=71.6u l=71.6u
XC88 vlocal vss cap_cmim w=71.6u l=71.6u
XC89 vlocal vss cap_cmim w=71.6u l=71.6u
XC90 vlocal vss cap_cmim w=71.6u l=71.6u
XC91 vlocal vss cap_cmim w=71.6u l=71.6u
XC92 vlocal vss cap_cmim w=71.6u l=71.6u
XC93 vlocal vss cap_cmim w=71.6u l=71.6u
XC94 vlocal vss cap_cmim w=71.6u l=71.6u
XC95 vlocal vss cap_cmim w=71.6u l=71.6u
XC96 vlocal vss cap_cmim w=71.6u l=71.6u
XC97 vlocal vss cap_cmim w=71.6u l=71.6u
XC98 vlocal vss cap_cmim w=71.6u l=71.6u
XC99 vlocal vss cap_cmim w=71.6u l=71.6u
XC100 vlocal vss cap_cmim w=71.6u l=71.6u
XC101 vlocal vss cap_cmim w=71.6u l=71.6u
XC102 vlocal vss cap_cmim w=71.6u l=71.6u
XC103 vlocal vss cap_cmim w=71.6u l=71.6u
XC104 vlocal vss cap_cmim w=71.6u l=71.6u
XC105 vlocal vss cap_cmim w=71.6u l=71.6u
XC106 vlocal vss cap_cmim w=71.6u l=71.6u
XC107 vlocal vss cap_cmim w=71.6u l=71.6u
XC108 vlocal vss cap_cmim w=71.6u l=71.6u
XC109 vlocal vss cap_cmim w=71.6u l=71.6u
XC110 vlocal vss cap_cmim w=71.6u l=71.6u
XC111 vlocal vss cap_cmim w=71.6u l=71.6u
XC112 vlocal vss cap_cmim w=71.6u l=71.6u
XC113 vlocal vss cap_cmim w=71.6u l=71.6u
XC114 vlocal vss cap_cmim w=71.6u l=71.6u
XC115 vlocal vss cap_cmim w=71.6u l=71.6u
XC116 vlocal vss cap_cmim w=71.6u l=71.6u
XC117 vlocal vss cap_cmim w=71.6u l=71.6u
XC118 vlocal vss cap_cmim w=71.6u l=71.6u
XC119 vlocal vss cap_cmim w=71.6u l=71.6u
XC120 vlocal vss cap_cmim w=71.6u l=71.6u
XC121 vlocal vss cap_cmim w=71.6u l=71.6u
XC122 vlocal vss cap_cmim w=71.6u l=71.6u
XC123 vlocal vss cap_cmim w=71.6u l=71.6u
XC124 vlocal vss cap_cmim w=71.6u l=71.6u
XC125 vlocal vss cap_cmim w=71.6u l=71.6u
XC126 vlocal vss cap_cmim w=71.6u l=71.6u
XC127 vlocal vss cap_cmim w=71.6u l=71.6u
XC128 vlocal vss cap_cmim w=71.6u l=71.6u
XC129 vlocal vss cap_cmim w=71.6u l=71.6u
XC130 vlocal vss cap_cmim w=71.6u l=71.6u
XC131 vlocal vss cap_cmim w=71.6u l=71.6u
XC132 vlocal vss cap_cmim w=71.6u l=71.6u
XC133 vlocal vss cap_cmim w=71.6u l=71.6u
XC134 vlocal vss cap_cmim w=71.6u l=71.6u
XC135 vlocal vss cap_cmim w=71.6u l=71.6u
XC136 vlocal vss cap_cmim w=71.6u l=71.6u
XC137 vlocal vss cap_cmim w=71.6u l=71.6u
XC138 vlocal vss cap_cmim w=71.6u l=71.6u
XC139 vlocal vss cap_cmim w=71.6u l=71.6u
XC140 vlocal vss cap_cmim w=71.6u l=71.6u
XC141 vlocal vss cap_cmim w=71.6u l=71.6u
XC142 vlocal vss cap_cmim w=71.6u l=71.6u
XC143 vlocal vss cap_cmim w=71.6u l=71.6u
XC144 vlocal vss cap_cmim w=71.6u l=71.6u
XC145 vlocal vss cap_cmim w=71.6u l=71.6u
XC146 vlocal vss cap_cmim w=71.6u l=71.6u
XC147 vlocal vss cap_cmim w=71.6u l=71.6u
XC148 vlocal vss cap_cmim w=71.6u l=71.6u
XC149 vlocal vss cap_cmim w=71.6u l=71.6u
XC150 vlocal vss cap_cmim w=71.6u l=71.6u
XC151 vlocal vss cap_cmim w=71.6u l=71.6u
XC152 vlocal vss cap_cmim w=71.6u l=71.6u
XC153 vlocal vss cap_cmim w=71.6u l=71.6u
XC154 vlocal vss cap_cmim w=71.6u l=71.6u
XC155 vlocal vss cap_cmim w=71.6u l=71.6u
XC156 vlocal vss cap_cmim w=71.6u l=71.6u
XC157 vlocal vss cap_cmim w=71.6u l=71.6u
XC158 vlocal vss cap_cmim w=71.6u l=71.6u
XC159 vlocal vss cap_cmim w=71.6u l=71.6u
XC160 vlocal vss cap_cmim w=71.6u l=71.6u
XC161 vlocal vss cap_cmim w=71.6u l=71.6u
XC162 vlocal vss cap_cmim w=71.6u l=71.6u
XC163 vlocal vss cap_cmim w=71.6u l=71.6u
XC164 vlocal vss cap_cmim w=71.6u l=71.6u
XC165 vlocal vss cap_cmim w=71.6u l=71.6u
XC166 vlocal vss cap_cmim w=71.6u l=71.6u
XC167 vlocal vss cap_cmim w=71.6u l=71.6u
XC168 vlocal vss cap_cmim w=71.6u l=71.6u
XC169 vlocal vss cap_cmim w=71.6u l=71.6u
XC170 vlocal vss cap_cmim w=71.6u l=71.6u
XC171 vlocal vss cap_cmim w=71.6u l=71.6u
XC172 vlocal vss cap_cmim w=71.6u l=71.6u
XC173 vlocal vss cap_cmim w=71.6u l=71.6u
XC174 vlocal vss cap_cmim w=71.6u l=71.6u
XC175 vlocal vss cap_cmim w=71.6u l=71.6u
XC176 vlocal vss cap_cmim w=71.6u l=71.6u
XC177 vlocal vss cap_cmim w=71.6u l=71.6u
XC178 vlocal vss cap_cmim w=71.6u l=71.6u
XC179 vlocal vss cap_cmim w=71.6u l=71.6u
XC180 vlocal vss cap_cmim w=71.6u l=71.6u
XC181 vlocal vss cap_cmim w=71.6u l=71.6u
XC182 vlocal vss cap_cmim w=71.6u l=71.6u
XC183 vlocal vss cap_cmim w=71.6u l=71.6u
XC184 vlocal vss cap_cmim w=71.6u l=71.6u
XC185 vlocal vss cap_cmim w=71.6u l=71.6u
XC186 vlocal vss cap_cmim w=71.6u l=71.6u
XC187 vlocal vss cap_cmim w=71.6u l=71.6u
XC188 vlocal vss cap_cmim w=71.6u l=71.6u
XC189 vlocal vss cap_cmim w=71.6u l=71.6u
XC190 vlocal vss cap_cmim w=71.6u l=71.6u
XC191 vlocal vss cap_cmim w=71.6u l=71.6u
XC192 vlocal vss cap_cmim w=71.6u l=71.6u
XC193 vlocal vss cap_cmim w=71.6u l=71.6u
XC194 vlocal vss cap_cmim w=71.6u l=71.6u
XC195 vlocal vss cap_cmim w=71.6u l=71.6u
XC196 vlocal vss cap_cmim w=71.6u l=71.6u
XC197 vlocal vss cap_cmim w=71.6u l=71.6u
XC198 vlocal vss cap_cmim w=71.6u l=71.6u
XC199 vlocal vss cap_cmim w=71.6u l=71.6u
XC200 vlocal vss cap_cmim w=71.6u l=71.6u
XC201 vlocal vss cap_cmim w=71.6u l=71.6u
XC202 vlocal vss cap_cmim w=71.6u l=71.6u
XC203 vlocal vss cap_cmim w=71.6u l=71.6u
XC204 vlocal vss cap_cmim w=71.6u l=71.6u
XC205 vlocal vss cap_cmim w=71.6u l=71.6u
XC206 vlocal vss cap_cmim w=71.6u l=71.6u
XC207 vlocal vss cap_cmim w=71.6u l=71.6u
XC208 vlocal vss cap_cmim w=71.6u l=71.6u
XC209 vlocal vss cap_cmim w=71.6u l=71.6u
XC210 vlocal vss cap_cmim w=71.6u l=71.6u
XC211 vlocal vss cap_cmim w=71.6u l=71.6u
XC212 vlocal vss cap_cmim w=71.6u l=71.6u
XC213 vlocal vss cap_cmim w=71.6u l=71.6u
XC214 vlocal vss cap_cmim w=71.6u l=71.6u
XC215 vlocal vss cap_cmim w=71.6u l=71.6u
XC216 vlocal vss cap_cmim w=71.6u l=71.6u
XC217 vlocal vss cap_cmim w=71.6u l=71.6u
XC218 vlocal vss cap_cmim w=71.6u l=71.6u
XC219 vlocal vss cap_cmim w=71.6u l=71.6u
XC220 vlocal vss cap_cmim w=71.6u l=71.6u
XC221 vlocal vss cap_cmim w=71.6u l=71.6u
XC222 vlocal vss cap_cmim w=71.6u l=71.6u
XC223 vlocal vss cap_cmim w=71.6u l=71.6u
XC224 vlocal vss cap_cmim w=71.6u l=71.6u
XC225 vlocal vss cap_cmim w=71.6u l=71.6u
XC226 vlocal vss cap_cmim w=71.6u l=71.6u
XC227 vlocal vss cap_cmim w=71.6u l=71.6u
XC228 vlocal vss cap_cmim w=71.6u l=71.6u
XC229 vlocal vss cap_cmim w=71.6u l=71.6u
XC230 vlocal vss cap_cmim w=71.6u l=71.6u
XC231 vlocal vss cap_cmim w=71.6u l=71.6u
XC232 vlocal vss cap_cmim w=71.6u l=71.6u
XC233 vlocal vss cap_cmim w=71.6u l=71.6u
XC234 vlocal vss cap_cmim w=71.6u l=71.6u
XC235 vlocal vss cap_cmim w=71.6u l=71.6u
XC236 vlocal vss cap_cmim w=71.6u l=71.6u
XC237 vlocal vss cap_cmim w=71.6u l=71.6u
XC238 vlocal vss cap_cmim w=71.6u l=71.6u
XC239 vlocal vss cap_cmim w=71.6u l=71.6u
XC240 vlocal vss cap_cmim w=71.6u l=71.6u
XC241 vlocal vss cap_cmim w=71.6u l=71.6u
XC242 vlocal vss cap_cmim w=71.6u l=71.6u
XC243 vlocal vss cap_cmim w=71.6u l=71.6u
XC244 vlocal vss cap_cmim w=71.6u l=71.6u
XC245 vlocal vss cap_cmim w=71.6u l=71.6u
XC246 vlocal vss cap_cmim w=71.6u l=71.6u
XC247 vlocal vss cap_cmim w=71.6u l=71.6u
XC248 vlocal vss cap_cmim w=71.6u l=71.6u
XC249 vlocal vss cap_cmim w=71.6u l=71.6u
XC250 vlocal vss cap_cmim w=71.6u l=71.6u
XC251 vlocal vss cap_cmim w=71.6u l=71.6u
XC252 vlocal vss cap_cmim w=71.6u l=71.6u
XC253 vlocal vss cap_cmim w=71.6u l=71.6u
XC254 vlocal vss cap_cmim w=71.6u l=71.6u
XC255 vlocal vss cap_cmim w=71.6u l=71.6u
XC256 vlocal vss cap_cmim w=71.6u l=71.6u
XC257 vlocal vss cap_cmim w=71.6u l=71.6u
XC258 vlocal vss cap_cmim w=71.6u l=71.6u
XC259 vlocal vss cap_cmim w=71.6u l=71.6u
XC260 vlocal vss cap_cmim w=71.6u l=71.6u
XC261 vlocal vss cap_cmim w=71.6u l=71.6u
XC262 vlocal vss cap_cmim w=71.6u l=71.6u
XC263 vlocal vss cap_cmim w=71.6u l=71.6u
XC264 vlocal vss cap_cmim w=71.6u l=71.6u
XC265 vlocal vss cap_cmim w=71.6u l=71.6u
XC266 vlocal vss cap_cmim w=71.6u l=71.6u
XC267 vlocal vss cap_cmim w=71.6u l=71.6u
XC268 vlocal vss cap_cmim w=71.6u l=71.6u
XC269 vlocal vss cap_cmim w=71.6u l=71.6u
XC270 vlocal vss cap_cmim w=71.6u l=71.6u
XC271 vlocal vss cap_cmim w=71.6u l=71.6u
XC272 vlocal vss cap_cmim w=71.6u l=71.6u
XC273 vlocal vss cap_cmim w=71.6u l=71.6u
XC274 vlocal vss cap_cmim w=71.6u l=71.6u
XC275 vlocal vss cap_cmim w=71.6u l=71.6u
XC276 vlocal vss cap_cmim w=71.6u l=71.6u
XC277 vlocal vss cap_cmim w=71.6u l=71.6u
XC278 vlocal vss cap_cmim w=71.6u l=71.6u
XC279 vlocal vss cap_cmim w=71.6u l=71.6u
XC280 vlocal vss cap_cmim w=71.6u l=71.6u
XC281 vlocal vss cap_cmim w=71.6u l=71.6u
XC282 vlocal vss cap_cmim w=71.6u l=71.6u
XC283 vlocal vss cap_cmim w=71.6u l=71.6u
XC284 vlocal vss cap_cmim w=71.6u l=71.6u
XC285 vlocal vss cap_cmim w=71.6u l=71.6u
XC286 vlocal vss cap_cmim w=71.6u l=71.6u
XC287 vlocal vss cap_cmim w=71.6u l=71.6u
XC288 vlocal vss cap_cmim w=71.6u l=71.6u
XC289 vlocal vss cap_cmim w=71.6u l=71.6u
XC290 vlocal vss cap_cmim w=71.6u l=71.6u
XC291 vlocal vss cap_cmim w=71.6u l=71.6u
XC292 vlocal vss cap_cmim w=71.6u l=71.6u
XC293 vlocal vss cap_cmim w=71.6u l=71.6u
XC294 vlocal vss cap_cmim w=71.6u l=71.6u
XC295 vlocal vss cap_cmim w=71.6u l=71.6u
XC296 vlocal vss cap_cmim w=71.6u l=71.6u
XC297 vlocal vss cap_cmim w=71.6u l=71.6u
XC298 vlocal vss cap_cmim w=71.6u l=71.6u
XC299 vlocal vss cap_cmim w=71.6u l=71.6u
XC300 vlocal vss cap_cmim w=71.6u l=71.6u
XC301 vlocal vss cap_cmim w=71.6u l=71.6u
XC302 vlocal vss cap_cmim w=71.6u l=71.6u
XC303 vlocal vss cap_cmim w=71.6u l=71.6u
XC304 vlocal vss cap_cmim w=71.6u l=71.6u
XC305 vlocal vss cap_cmim w=71.6u l=71.6u
XC306 vlocal vss cap_cmim w=71.6u l=71.6u
XC307 vlocal vss cap_cmim w=71.6u l=71.6u
XC308 vlocal vss cap_cmim w=71.6u l=71.6u
XC309 vlocal vss cap_cmim w=71.6u l=71.6u
XC310 vlocal vss cap_cmim w=71.6u l=71.6u
XC311 vlocal vss cap_cmim w=71.6u l=71.6u
XC312 vlocal vss cap_cmim w=71.6u l=71.6u
XC313 vlocal vss cap_cmim w=71.6u l=71.6u
XC314 vlocal vss cap_cmim w=71.6u l=71.6u
XC315 vlocal vss cap_cmim w=71.6u l=71.6u
XC316 vlocal vss cap_cmim w=71.6u l=71.6u
XC317 vlocal vss cap_cmim w=71.6u l=71.6u
XC318 vlocal vss cap_cmim w=71.6u l=71.6u
XC319 vlocal vss cap_cmim w=71.6u l=71.6u
XC320 vlocal vss cap_cmim w=71.6u l=71.6u
XC321 vlocal vss cap_cmim w=71.6u l=71.6u
XC322 vlocal vss cap_cmim w=71.6u l=71.6u
XC323 vlocal vss cap_cmim w=71.6u l=71.6u
XC324 vlocal vss cap_cmim w=71.6u l=71.6u
XC325 vlocal vss cap_cmim w=71.6u l=71.6u
XC326 vlocal vss cap_cmim w=71.6u l=71.6u
XC327 vlocal vss cap_cmim w=71.6u l=71.6u
XC328 vlocal vss cap_cmim w=71.6u l=71.6u
XC329 vlocal vss cap_cmim w=71.6u l=71.6u
XC330 vlocal vss cap_cmim w=71.6u l=71.6u
XC331 vlocal vss cap_cmim w=71.6u l=71.6u
XC332 vlocal vss cap_cmim w=71.6u l=71.6u
XC333 vlocal vss cap_cmim w=71.6u l=71.6u
XC334 vlocal vss cap_cmim w=71.6u l=71.6u
XC335 vlocal vss cap_cmim w=71.6u l=71.6u
XC336 vlocal vss cap_cmim w=71.6u l=71.6u
XC337 vlocal vss cap_cmim w=71.6u l=71.6u
XC338 vlocal vss cap_cmim w=71.6u l=71.6u
XC339 vlocal vss cap_cmim w=71.6u l=71.6u
XC340 vlocal vss cap_cmim w=71.6u l=71.6u
XC341 vlocal vss cap_cmim w=71.6u l=71.6u
XC342 vlocal vss cap_cmim w=71.6u l=71.6u
XC343 vlocal vss cap_cmim w=71.6u l=71.6u
XC344 vlocal vss cap_cmim w=71.6u l=71.6u
XC345 vlocal vss cap_cmim w=71.6u l=71.6u
XC346 vlocal vss cap_cmim w=71.6u l=71.6u
XC347 vlocal vss cap_cmim w=71.6u l=71.6u
XC348 vlocal vss cap_cmim w=71.6u l=71.6u
XC349 vlocal vss cap_cmim w=71.6u l=71.6u
XC350 vlocal vss cap_cmim w=71.6u l=71.6u
XC351 vlocal vss cap_cmim w=71.6u l=71.6u
XC352 vlocal vss cap_cmim w=71.6u l=71.6u
XC353 vlocal vss cap_cmim w=71.6u l=71.6u
XC354 vlocal vss cap_cmim w=71.6u l=71.6u
XC355 vlocal vss cap_cmim w=71.6u l=71.6u
XC356 vlocal vss cap_cmim w=71.6u l=71.6u
XC357 vlocal vss cap_cmim w=71.6u l=71.6u
XC358 vlocal vss cap_cmim w=71.6u l=71.6u
XC359 vlocal vss cap_cmim w=71.6u l=71.6u
XC360 vlocal vss cap_cmim w=71.6u l=71.6u
XC361 vlocal vss cap_cmim w=71.6u l=71.6u
XC362 vlocal vss cap_cmim w=71.6u l=71.6u
XC363 vlocal vss cap_cmim w=71.6u l=71.6u
XC364 vlocal vss cap_cmim w=71.6u l=71.6u
XC365 vlocal vss cap_cmim w=71.6u l=71.6u
XC366 vlocal vss cap_cmim w=71.6u l=71.6u
XC367 vlocal vss cap_cmim w=71.6u l=71.6u
XC368 vlocal vss cap_cmim w=71.6u l=71.6u
XC369 vlocal vss cap_cmim w=71.6u l=71.6u
XC370 vlocal vss cap_cmim w=71.6u l=71.6u
XC371 vlocal vss cap_cmim w=71.6u l=71.6u
XC372 vlocal vss cap_cmim w=71.6u l=71.6u
XC373 vlocal vss cap_cmim w=71.6u l=71.6u
XC374 vlocal vss cap_cmim w=71.6u l=71.6u
XC375 vlocal vss cap_cmim w=71.6u l=71.6u
XC376 vlocal vss cap_cmim w=71.6u l=71.6u
XC377 vlocal vss cap_cmim w=71.6u l=71.6u
XC378 vlocal vss cap_cmim w=71.6u l=71.6u
XC379 vlocal vss cap_cmim w=71.6u l=71.6u
XC380 vlocal vss cap_cmim w=71.6u l=71.6u
XC381 vlocal vss cap_cmim w=71.6u l=71.6u
XC382 vlocal vss cap_cmim w=71.6u l=71.6u
XC383 vlocal vss cap_cmim w=71.6u l=71.6u
XC384 vlocal vss cap_cmim w=71.6u l=71.6u
XC385 vlocal vss cap_cmim w=71.6u l=71.6u
XC386 vlocal vss cap_cmim w=71.6u l=71.6u
XC387 vlocal vss cap_cmim w=71.6u l=71.6u
XC388 vlocal vss cap_cmim w=71.6u l=71.6u
XC389 vlocal vss cap_cmim w=71.6u l=71.6u
XC390 vlocal vss cap_cmim w=71.6u l=71.6u
XC391 vlocal vss cap_cmim w=71.6u l=71.6u
XC392 vlocal vss cap_cmim w=71.6u l=71.6u
XC393 vlocal vss cap_cmim w=71.6u l=71.6u
XC394 vlocal vss cap_cmim w=71.6u l=71.6u
XC395 vlocal vss cap_cmim w=71.6u l=71.6u
XC396 vlocal vss cap_cmim w=71.6u l=71.6u
XC397 vlocal vss cap_cmim w=71.6u l=71.6u
XC398 vlocal vss cap_cmim w=71.6u l=71.6u
XC399 vlocal vss cap_cmim w=71.6u l=71.6u
XC400 vlocal vss cap_cmim w=71.6u l=71.6u
XC401 vlocal vss cap_cmim w=71.6u l=71.6u
XC402 vlocal vss cap_cmim w=71.6u l=71.6u
XC403 vlocal vss cap_cmim w=71.6u l=71.6u
XC404 vlocal vss cap_cmim w=71.6u l=71.6u
XC405 vlocal vss cap_cmim w=71.6u l=71.6u
XC406 vlocal vss cap_cmim w=71.6u l=71.6u
XC407 vlocal vss cap_cmim w=71.6u l=71.6u
XC408 vlocal vss cap_cmim w=71.6u l=71.6u
XC409 vlocal vss cap_cmim w=71.6u l=71.6u
XC410 vlocal vss cap_cmim w=71.6u l=71.6u
XC411 vlocal vss cap_cmim w=71.6u l=71.6u
XC412 vlocal vss cap_cmim w=71.6u l=71.6u
XC413 vlocal vss cap_cmim w=71.6u l=71.6u
XC414 vlocal vss cap_cmim w=71.6u l=71.6u
XC415 vlocal vss cap_cmim w=71.6u l=71.6u
XC416 vlocal vss cap_cmim w=71.6u l=71.6u
XC417 vlocal vss cap_cmim w=71.6u l=71.6u
XC418 vlocal vss cap_cmim w=71.6u l=71.6u
XC419 vlocal vss cap_cmim w=71.6u l=71.6u
XC420 vlocal vss cap_cmim w=71.6u l=71.6u
XC421 vlocal vss cap_cmim w=71.6u l=71.6u
XC422 vlocal vss cap_cmim w=71.6u l=71.6u
XC423 vlocal vss cap_cmim w=71.6u l=71.6u
XC424 vlocal vss cap_cmim w=71.6u l=71.6u
XC425 vlocal vss cap_cmim w=71.6u l=71.6u
XC426 vlocal vss cap_cmim w=71.6u l=71.6u
XC427 vlocal vss cap_cmim w=71.6u l=71.6u
XC428 vlocal vss cap_cmim w=71.6u l=71.6u
XC429 vlocal vss cap_cmim w=71.6u l=71.6u
XC430 vlocal vss cap_cmim w=71.6u l=71.6u
XC431 vlocal vss cap_cmim w=71.6u l=71.6u
XC432 vlocal vss cap_cmim w=71.6u l=71.6u
XC433 vlocal vss cap_cmim w=71.6u l=71.6u
XC434 vlocal vss cap_cmim w=71.6u l=71.6u
XC435 vlocal vss cap_cmim w=71.6u l=71.6u
XC436 vlocal vss cap_cmim w=71.6u l=71.6u
XC437 vlocal vss cap_cmim w=71.6u l=71.6u
XC438 vlocal vss cap_cmim w=71.6u l=71.6u
XC439 vlocal vss cap_cmim w=71.6u l=71.6u
XC440 vlocal vss cap_cmim w=71.6u l=71.6u
XC441 vlocal vss cap_cmim w=71.6u l=71.6u
XC442 vlocal vss cap_cmim w=71.6u l=71.6u
XC443 vlocal vss cap_cmim w=71.6u l=71.6u
XC444 vlocal vss cap_cmim w=71.6u l=71.6u
XC445 vlocal vss cap_cmim w=71.6u l=71.6u
XC446 vlocal vss cap_cmim w=71.6u l=71.6u
XC447 vlocal vss cap_cmim w=71.6u l=71.6u
XC448 vlocal vss cap_cmim w=71.6u l=71.6u
XC449 vlocal vss cap_cmim w=71.6u l=71.6u
XC450 vlocal vss cap_cmim w=71.6u l=71.6u
XC451 vlocal vss cap_cmim w=71.6u l=71.6u
XC452 vlocal vss cap_cmim w=71.6u l=71.6u
XC453 vlocal vss cap_cmim w=71.6u l=71.6u
XC454 vlocal vss cap_cmim w=71.6u l=71.6u
XC455 vlocal vss cap_cmim w=71.6u l=71.6u
XC456 vlocal vss cap_cmim w=71.6u l=71.6u
XC457 vlocal vss cap_cmim w=71.6u l=71.6u
XC458 vlocal vss cap_cmim w=71.6u l=71.6u
XC459 vlocal vss cap_cmim w=71.6u l=71.6u
XC460 vlocal vss cap_cmim w=71.6u l=71.6u
XC461 vlocal vss cap_cmim w=71.6u l=71.6u
XC462 vlocal vss cap_cmim w=71.6u l=71.6u
XC463 vlocal vss cap_cmim w=71.6u l=71.6u
XC464 vlocal vss cap_cmim w=71.6u l=71.6u
XC465 vlocal vss cap_cmim w=71.6u l=71.6u
XC466 vlocal vss cap_cmim w=71.6u l=71.6u
XC467 vlocal vss cap_cmim w=71.6u l=71.6u
XC468 vlocal vss cap_cmim w=71.6u l=71.6u
XC469 vlocal vss cap_cmim w=71.6u l=71.6u
XC470 vlocal vss cap_cmim w=71.6u l=71.6u
XC471 vlocal vss cap_cmim w=71.6u l=71.6u
XC472 vlocal vss cap_cmim w=71.6u l=71.6u
XC473 vlocal vss cap_cmim w=71.6u l=71.6u
XC474 vlocal vss cap_cmim w=71.6u l=71.6u
XC475 vlocal vss cap_cmim w=71.6u l=71.6u
XC476 vlocal vss cap_cmim w=71.6u l=71.6u
XC477 vlocal vss cap_cmim w=71.6u l=71.6u
XC478 vlocal vss cap_cmim w=71.6u l=71.6u
XC479 vlocal vss cap_cmim w=71.6u l=71.6u
XC480 vlocal vss cap_cmim w=71.6u l=71.6u

.ends ribe_rail
