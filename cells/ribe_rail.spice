* ribe_rail: RC filter from the 1.2 V logic rail to one side's local rail

.subckt ribe_rail vdd vlocal vss

* series arm, 10 ohm with its contacts at res_typ
* With half the capacitor, twice the resistor keeps the 18 ns filter. The chain's 4 mA
* step then droops the rail by about 40 mV, and most of it is gone by cycle 80.
XR vdd vlocal vss rppd w=36u l=1.1u

* shunt arm, 240 x 7.7 pF = 1.85 nF, 1.23 mm2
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

.ends ribe_rail
