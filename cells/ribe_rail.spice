* ribe_rail: RC filter from the 1.2 V logic rail to one side's local rail

.subckt ribe_rail vdd vlocal vss

* series arm, 4 ohm with its contacts at res_typ
* Low, so the rail droops by only about 16 mV when the chain starts drawing its 4 mA.
XR vdd vlocal vss rppd w=90u l=1.1u

* shunt arm, 200 stacked units of 24.7 pF at tt, 4.9 nF and tau about 20 ns
* Each unit is a 71.6 um square cap_cmim (7.7 pF, under the kit's 8 pF limit) over a
* thick-oxide nmos in inversion (17 pF at 1.18 V), which fits inside the plate at
* 66.5 x 69.0 um. Thin oxide would double the density but leaks about 1 nA/um2 at
* 85 C and 1.32 V, which sleep mode cannot afford. Fingers are 4 um long so that the
* channel charges well within a 30.5 MHz period.
XC1 vlocal vss cap_cmim w=71.6u l=71.6u
XM1 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC2 vlocal vss cap_cmim w=71.6u l=71.6u
XM2 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC3 vlocal vss cap_cmim w=71.6u l=71.6u
XM3 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC4 vlocal vss cap_cmim w=71.6u l=71.6u
XM4 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC5 vlocal vss cap_cmim w=71.6u l=71.6u
XM5 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC6 vlocal vss cap_cmim w=71.6u l=71.6u
XM6 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC7 vlocal vss cap_cmim w=71.6u l=71.6u
XM7 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC8 vlocal vss cap_cmim w=71.6u l=71.6u
XM8 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC9 vlocal vss cap_cmim w=71.6u l=71.6u
XM9 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC10 vlocal vss cap_cmim w=71.6u l=71.6u
XM10 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC11 vlocal vss cap_cmim w=71.6u l=71.6u
XM11 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC12 vlocal vss cap_cmim w=71.6u l=71.6u
XM12 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC13 vlocal vss cap_cmim w=71.6u l=71.6u
XM13 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC14 vlocal vss cap_cmim w=71.6u l=71.6u
XM14 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC15 vlocal vss cap_cmim w=71.6u l=71.6u
XM15 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC16 vlocal vss cap_cmim w=71.6u l=71.6u
XM16 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC17 vlocal vss cap_cmim w=71.6u l=71.6u
XM17 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC18 vlocal vss cap_cmim w=71.6u l=71.6u
XM18 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC19 vlocal vss cap_cmim w=71.6u l=71.6u
XM19 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC20 vlocal vss cap_cmim w=71.6u l=71.6u
XM20 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC21 vlocal vss cap_cmim w=71.6u l=71.6u
XM21 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC22 vlocal vss cap_cmim w=71.6u l=71.6u
XM22 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC23 vlocal vss cap_cmim w=71.6u l=71.6u
XM23 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC24 vlocal vss cap_cmim w=71.6u l=71.6u
XM24 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC25 vlocal vss cap_cmim w=71.6u l=71.6u
XM25 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC26 vlocal vss cap_cmim w=71.6u l=71.6u
XM26 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC27 vlocal vss cap_cmim w=71.6u l=71.6u
XM27 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC28 vlocal vss cap_cmim w=71.6u l=71.6u
XM28 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC29 vlocal vss cap_cmim w=71.6u l=71.6u
XM29 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC30 vlocal vss cap_cmim w=71.6u l=71.6u
XM30 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC31 vlocal vss cap_cmim w=71.6u l=71.6u
XM31 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC32 vlocal vss cap_cmim w=71.6u l=71.6u
XM32 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC33 vlocal vss cap_cmim w=71.6u l=71.6u
XM33 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC34 vlocal vss cap_cmim w=71.6u l=71.6u
XM34 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC35 vlocal vss cap_cmim w=71.6u l=71.6u
XM35 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC36 vlocal vss cap_cmim w=71.6u l=71.6u
XM36 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC37 vlocal vss cap_cmim w=71.6u l=71.6u
XM37 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC38 vlocal vss cap_cmim w=71.6u l=71.6u
XM38 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC39 vlocal vss cap_cmim w=71.6u l=71.6u
XM39 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC40 vlocal vss cap_cmim w=71.6u l=71.6u
XM40 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC41 vlocal vss cap_cmim w=71.6u l=71.6u
XM41 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC42 vlocal vss cap_cmim w=71.6u l=71.6u
XM42 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC43 vlocal vss cap_cmim w=71.6u l=71.6u
XM43 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC44 vlocal vss cap_cmim w=71.6u l=71.6u
XM44 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC45 vlocal vss cap_cmim w=71.6u l=71.6u
XM45 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC46 vlocal vss cap_cmim w=71.6u l=71.6u
XM46 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC47 vlocal vss cap_cmim w=71.6u l=71.6u
XM47 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC48 vlocal vss cap_cmim w=71.6u l=71.6u
XM48 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC49 vlocal vss cap_cmim w=71.6u l=71.6u
XM49 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC50 vlocal vss cap_cmim w=71.6u l=71.6u
XM50 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC51 vlocal vss cap_cmim w=71.6u l=71.6u
XM51 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC52 vlocal vss cap_cmim w=71.6u l=71.6u
XM52 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC53 vlocal vss cap_cmim w=71.6u l=71.6u
XM53 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC54 vlocal vss cap_cmim w=71.6u l=71.6u
XM54 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC55 vlocal vss cap_cmim w=71.6u l=71.6u
XM55 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC56 vlocal vss cap_cmim w=71.6u l=71.6u
XM56 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC57 vlocal vss cap_cmim w=71.6u l=71.6u
XM57 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC58 vlocal vss cap_cmim w=71.6u l=71.6u
XM58 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC59 vlocal vss cap_cmim w=71.6u l=71.6u
XM59 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC60 vlocal vss cap_cmim w=71.6u l=71.6u
XM60 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC61 vlocal vss cap_cmim w=71.6u l=71.6u
XM61 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC62 vlocal vss cap_cmim w=71.6u l=71.6u
XM62 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC63 vlocal vss cap_cmim w=71.6u l=71.6u
XM63 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC64 vlocal vss cap_cmim w=71.6u l=71.6u
XM64 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC65 vlocal vss cap_cmim w=71.6u l=71.6u
XM65 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC66 vlocal vss cap_cmim w=71.6u l=71.6u
XM66 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC67 vlocal vss cap_cmim w=71.6u l=71.6u
XM67 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC68 vlocal vss cap_cmim w=71.6u l=71.6u
XM68 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC69 vlocal vss cap_cmim w=71.6u l=71.6u
XM69 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC70 vlocal vss cap_cmim w=71.6u l=71.6u
XM70 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC71 vlocal vss cap_cmim w=71.6u l=71.6u
XM71 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC72 vlocal vss cap_cmim w=71.6u l=71.6u
XM72 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC73 vlocal vss cap_cmim w=71.6u l=71.6u
XM73 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC74 vlocal vss cap_cmim w=71.6u l=71.6u
XM74 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC75 vlocal vss cap_cmim w=71.6u l=71.6u
XM75 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC76 vlocal vss cap_cmim w=71.6u l=71.6u
XM76 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC77 vlocal vss cap_cmim w=71.6u l=71.6u
XM77 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC78 vlocal vss cap_cmim w=71.6u l=71.6u
XM78 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC79 vlocal vss cap_cmim w=71.6u l=71.6u
XM79 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC80 vlocal vss cap_cmim w=71.6u l=71.6u
XM80 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC81 vlocal vss cap_cmim w=71.6u l=71.6u
XM81 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC82 vlocal vss cap_cmim w=71.6u l=71.6u
XM82 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC83 vlocal vss cap_cmim w=71.6u l=71.6u
XM83 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC84 vlocal vss cap_cmim w=71.6u l=71.6u
XM84 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC85 vlocal vss cap_cmim w=71.6u l=71.6u
XM85 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC86 vlocal vss cap_cmim w=71.6u l=71.6u
XM86 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC87 vlocal vss cap_cmim w=71.6u l=71.6u
XM87 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC88 vlocal vss cap_cmim w=71.6u l=71.6u
XM88 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC89 vlocal vss cap_cmim w=71.6u l=71.6u
XM89 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC90 vlocal vss cap_cmim w=71.6u l=71.6u
XM90 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC91 vlocal vss cap_cmim w=71.6u l=71.6u
XM91 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC92 vlocal vss cap_cmim w=71.6u l=71.6u
XM92 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC93 vlocal vss cap_cmim w=71.6u l=71.6u
XM93 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC94 vlocal vss cap_cmim w=71.6u l=71.6u
XM94 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC95 vlocal vss cap_cmim w=71.6u l=71.6u
XM95 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC96 vlocal vss cap_cmim w=71.6u l=71.6u
XM96 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC97 vlocal vss cap_cmim w=71.6u l=71.6u
XM97 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC98 vlocal vss cap_cmim w=71.6u l=71.6u
XM98 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC99 vlocal vss cap_cmim w=71.6u l=71.6u
XM99 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC100 vlocal vss cap_cmim w=71.6u l=71.6u
XM100 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC101 vlocal vss cap_cmim w=71.6u l=71.6u
XM101 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC102 vlocal vss cap_cmim w=71.6u l=71.6u
XM102 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC103 vlocal vss cap_cmim w=71.6u l=71.6u
XM103 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC104 vlocal vss cap_cmim w=71.6u l=71.6u
XM104 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC105 vlocal vss cap_cmim w=71.6u l=71.6u
XM105 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC106 vlocal vss cap_cmim w=71.6u l=71.6u
XM106 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC107 vlocal vss cap_cmim w=71.6u l=71.6u
XM107 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC108 vlocal vss cap_cmim w=71.6u l=71.6u
XM108 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC109 vlocal vss cap_cmim w=71.6u l=71.6u
XM109 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC110 vlocal vss cap_cmim w=71.6u l=71.6u
XM110 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC111 vlocal vss cap_cmim w=71.6u l=71.6u
XM111 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC112 vlocal vss cap_cmim w=71.6u l=71.6u
XM112 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC113 vlocal vss cap_cmim w=71.6u l=71.6u
XM113 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC114 vlocal vss cap_cmim w=71.6u l=71.6u
XM114 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC115 vlocal vss cap_cmim w=71.6u l=71.6u
XM115 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC116 vlocal vss cap_cmim w=71.6u l=71.6u
XM116 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC117 vlocal vss cap_cmim w=71.6u l=71.6u
XM117 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC118 vlocal vss cap_cmim w=71.6u l=71.6u
XM118 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC119 vlocal vss cap_cmim w=71.6u l=71.6u
XM119 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC120 vlocal vss cap_cmim w=71.6u l=71.6u
XM120 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC121 vlocal vss cap_cmim w=71.6u l=71.6u
XM121 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC122 vlocal vss cap_cmim w=71.6u l=71.6u
XM122 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC123 vlocal vss cap_cmim w=71.6u l=71.6u
XM123 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC124 vlocal vss cap_cmim w=71.6u l=71.6u
XM124 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC125 vlocal vss cap_cmim w=71.6u l=71.6u
XM125 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC126 vlocal vss cap_cmim w=71.6u l=71.6u
XM126 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC127 vlocal vss cap_cmim w=71.6u l=71.6u
XM127 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC128 vlocal vss cap_cmim w=71.6u l=71.6u
XM128 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC129 vlocal vss cap_cmim w=71.6u l=71.6u
XM129 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC130 vlocal vss cap_cmim w=71.6u l=71.6u
XM130 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC131 vlocal vss cap_cmim w=71.6u l=71.6u
XM131 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC132 vlocal vss cap_cmim w=71.6u l=71.6u
XM132 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC133 vlocal vss cap_cmim w=71.6u l=71.6u
XM133 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC134 vlocal vss cap_cmim w=71.6u l=71.6u
XM134 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC135 vlocal vss cap_cmim w=71.6u l=71.6u
XM135 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC136 vlocal vss cap_cmim w=71.6u l=71.6u
XM136 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC137 vlocal vss cap_cmim w=71.6u l=71.6u
XM137 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC138 vlocal vss cap_cmim w=71.6u l=71.6u
XM138 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC139 vlocal vss cap_cmim w=71.6u l=71.6u
XM139 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC140 vlocal vss cap_cmim w=71.6u l=71.6u
XM140 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC141 vlocal vss cap_cmim w=71.6u l=71.6u
XM141 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC142 vlocal vss cap_cmim w=71.6u l=71.6u
XM142 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC143 vlocal vss cap_cmim w=71.6u l=71.6u
XM143 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC144 vlocal vss cap_cmim w=71.6u l=71.6u
XM144 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC145 vlocal vss cap_cmim w=71.6u l=71.6u
XM145 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC146 vlocal vss cap_cmim w=71.6u l=71.6u
XM146 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC147 vlocal vss cap_cmim w=71.6u l=71.6u
XM147 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC148 vlocal vss cap_cmim w=71.6u l=71.6u
XM148 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC149 vlocal vss cap_cmim w=71.6u l=71.6u
XM149 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC150 vlocal vss cap_cmim w=71.6u l=71.6u
XM150 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC151 vlocal vss cap_cmim w=71.6u l=71.6u
XM151 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC152 vlocal vss cap_cmim w=71.6u l=71.6u
XM152 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC153 vlocal vss cap_cmim w=71.6u l=71.6u
XM153 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC154 vlocal vss cap_cmim w=71.6u l=71.6u
XM154 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC155 vlocal vss cap_cmim w=71.6u l=71.6u
XM155 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC156 vlocal vss cap_cmim w=71.6u l=71.6u
XM156 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC157 vlocal vss cap_cmim w=71.6u l=71.6u
XM157 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC158 vlocal vss cap_cmim w=71.6u l=71.6u
XM158 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC159 vlocal vss cap_cmim w=71.6u l=71.6u
XM159 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC160 vlocal vss cap_cmim w=71.6u l=71.6u
XM160 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC161 vlocal vss cap_cmim w=71.6u l=71.6u
XM161 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC162 vlocal vss cap_cmim w=71.6u l=71.6u
XM162 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC163 vlocal vss cap_cmim w=71.6u l=71.6u
XM163 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC164 vlocal vss cap_cmim w=71.6u l=71.6u
XM164 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC165 vlocal vss cap_cmim w=71.6u l=71.6u
XM165 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC166 vlocal vss cap_cmim w=71.6u l=71.6u
XM166 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC167 vlocal vss cap_cmim w=71.6u l=71.6u
XM167 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC168 vlocal vss cap_cmim w=71.6u l=71.6u
XM168 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC169 vlocal vss cap_cmim w=71.6u l=71.6u
XM169 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC170 vlocal vss cap_cmim w=71.6u l=71.6u
XM170 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC171 vlocal vss cap_cmim w=71.6u l=71.6u
XM171 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC172 vlocal vss cap_cmim w=71.6u l=71.6u
XM172 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC173 vlocal vss cap_cmim w=71.6u l=71.6u
XM173 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC174 vlocal vss cap_cmim w=71.6u l=71.6u
XM174 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC175 vlocal vss cap_cmim w=71.6u l=71.6u
XM175 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC176 vlocal vss cap_cmim w=71.6u l=71.6u
XM176 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC177 vlocal vss cap_cmim w=71.6u l=71.6u
XM177 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC178 vlocal vss cap_cmim w=71.6u l=71.6u
XM178 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC179 vlocal vss cap_cmim w=71.6u l=71.6u
XM179 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC180 vlocal vss cap_cmim w=71.6u l=71.6u
XM180 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC181 vlocal vss cap_cmim w=71.6u l=71.6u
XM181 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC182 vlocal vss cap_cmim w=71.6u l=71.6u
XM182 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC183 vlocal vss cap_cmim w=71.6u l=71.6u
XM183 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC184 vlocal vss cap_cmim w=71.6u l=71.6u
XM184 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC185 vlocal vss cap_cmim w=71.6u l=71.6u
XM185 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC186 vlocal vss cap_cmim w=71.6u l=71.6u
XM186 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC187 vlocal vss cap_cmim w=71.6u l=71.6u
XM187 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC188 vlocal vss cap_cmim w=71.6u l=71.6u
XM188 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC189 vlocal vss cap_cmim w=71.6u l=71.6u
XM189 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC190 vlocal vss cap_cmim w=71.6u l=71.6u
XM190 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC191 vlocal vss cap_cmim w=71.6u l=71.6u
XM191 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC192 vlocal vss cap_cmim w=71.6u l=71.6u
XM192 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC193 vlocal vss cap_cmim w=71.6u l=71.6u
XM193 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC194 vlocal vss cap_cmim w=71.6u l=71.6u
XM194 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC195 vlocal vss cap_cmim w=71.6u l=71.6u
XM195 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC196 vlocal vss cap_cmim w=71.6u l=71.6u
XM196 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC197 vlocal vss cap_cmim w=71.6u l=71.6u
XM197 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC198 vlocal vss cap_cmim w=71.6u l=71.6u
XM198 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC199 vlocal vss cap_cmim w=71.6u l=71.6u
XM199 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u
XC200 vlocal vss cap_cmim w=71.6u l=71.6u
XM200 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15 ad=204p as=204p pd=1094u ps=1094u

.ends ribe_rail
