.subckt charge_pump upb dn vctrl cp_preset cp_hold vdd vss

* reference
* The pump current is the sum of two references, each a voltage across units of the filter's own resistor. The
* threshold reference's vgs falls about 5% at slow and rises 5% at fast, and the beta multiplier's drop rises about
* 18% at slow and falls 20% at fast, so with about a quarter of the current from the beta multiplier the pump current
* times the filter resistor holds within 2% over the corners.

* beta multiplier
xmb1 bm_n bm_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong inversion, so falling mobility offsets the resistor corner
xmb2 bm_p bm_n bm_r vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four times xmb1
xrb1 bm_r rb vss sky130_fd_pr__res_high_po w=1 l=17.5 $ a filter resistor unit, two in series make 12.1 k for 10 uA
xrb2 rb vss vss sky130_fd_pr__res_high_po w=1 l=17.5 $ matches xrb1
xmbp1 bm_n bm_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long channel for supply rejection
xmbp2 bm_p bm_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmbp1
xmbp3 nbias_cas bm_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=2 m=2 mult=2 ad=0.26 as=0.26 pd=2.38 ps=2.38 $ 3.4 uA, about a quarter of the pump current

* threshold reference
xmt1 tr_n tr_r vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ its vgs of about 0.68 v sits across xrt1 to xrt12
xmt2 tr_p tr_n tr_r vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower that closes the loop around xmt1
xrt1 tr_r tr_r1 vss sky130_fd_pr__res_high_po w=1 l=17.5 $ matches xrb1, twelve in series make 73 k for 9.3 uA
xrt2 tr_r1 tr_r2 vss sky130_fd_pr__res_high_po w=1 l=17.5 $ matches xrb1
xrt3 tr_r2 tr_r3 vss sky130_fd_pr__res_high_po w=1 l=17.5 $ matches xrb1
xrt4 tr_r3 tr_r4 vss sky130_fd_pr__res_high_po w=1 l=17.5 $ matches xrb1
xrt5 tr_r4 tr_r5 vss sky130_fd_pr__res_high_po w=1 l=17.5 $ matches xrb1
xrt6 tr_r5 tr_r6 vss sky130_fd_pr__res_high_po w=1 l=17.5 $ matches xrb1
xrt7 tr_r6 tr_r7 vss sky130_fd_pr__res_high_po w=1 l=17.5 $ matches xrb1
xrt8 tr_r7 tr_r8 vss sky130_fd_pr__res_high_po w=1 l=17.5 $ matches xrb1
xrt9 tr_r8 tr_r9 vss sky130_fd_pr__res_high_po w=1 l=17.5 $ matches xrb1
xrt10 tr_r9 tr_r10 vss sky130_fd_pr__res_high_po w=1 l=17.5 $ matches xrb1
xrt11 tr_r10 tr_r11 vss sky130_fd_pr__res_high_po w=1 l=17.5 $ matches xrb1
xrt12 tr_r11 vss vss sky130_fd_pr__res_high_po w=1 l=17.5 $ matches xrb1
xmtp1 tr_n tr_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, the standard pfet leaves xmt2 no drain room at ss
xmtp2 tr_p tr_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmtp1
xmtp3 nbias_cas tr_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmtp1

* start-up
* the pull-up is two l = 10 um devices in series, because one l = 20 um pfet has no valid model at ss, 105 c
xmsp1 start_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
xmsp2 start vss start_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xmsp1
xmsn start bm_n start_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with xmsn2, so start stays up until both references run
xmsn2 start_low tr_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmsn
xms bm_p start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only has to leave the zero-current state
xms2 tr_p start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xms

* nmos reference
xrcn nbias_cas nbias vss sky130_fd_pr__res_high_po_0p35 l=16.7 $ 17.6 k, 0.22 v of source vds under the cascodes
xmn0 nsrc0 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vdsat near 0.11 v, large area for matching
xmnc0 nbias nbias_cas nsrc0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow to keep dn_node small

* pmos reference
xmn2 nsrc2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmn0
xmnc2 pbias_cas nbias_cas nsrc2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmnc0
xrcp pbias pbias_cas vss sky130_fd_pr__res_high_po_0p35 l=13.1 $ 14 k, smaller than xrcn for headroom at vctrl 1.3 v
xmpc0 pbias pbias_cas psrc0 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ short, low vdsat for headroom
xmp0 psrc0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=6 mult=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ vdsat near 0.14 v, large area for matching

* up source
* The idle current of each side is steered into dump, which the buffer holds at vctrl, so
* up_node and dn_node sit at the same voltage whichever way the current goes.
xmp1 psrc1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5.06 l=2 m=6 mult=6 ad=1.47 as=1.47 pd=10.7 ps=10.7 $ 1.2% wider than xmp0, which cancels the down sink's excess from unequal vds
xmpc1 up_node pbias_cas psrc1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xmpc0
xmpup up_mid up_on_b up_node vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low injection, 13 uA needs little
xmpdummy up_mid up_on up_mid vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half of xmpup cancels its overlap charge
xmphold vctrl hold_on up_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on unless held
xmpdump up_dump up_on up_node vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmpup
xmpdrep dump vss up_dump vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmphold, so both paths drop the same
xmpheld dump hold_b up_node vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps a path to dump while held

* down sink
xmn1 nsrc1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmn0
xmnc1 dn_node nbias_cas nsrc1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmnc0
xmndn dn_mid dn_on dn_node vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small for low injection, twice the minimum for its dummy
xmndummy dn_mid dn_on_b dn_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half of xmndn cancels its overlap charge
xmnhold vctrl hold_b dn_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on unless held
xmndump dn_dump dn_on_b dn_node vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xmndn
xmndrep dump vdd dn_dump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmnhold, so both paths drop the same
xmnheld dump hold_on dn_node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps a path to dump while held

* switch drive
* Each switch gate is two stages from the pfd, two inverters for vctrl and a pass gate and
* an inverter for dump, so the pair changes over at one instant and the up and down paths
* stay alike. Hold acts on the series switches and never on this path.
xupap up_buf upb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the pfd
xupan up_buf upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xupbp up_on_b up_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the first stage, so their skews cancel
xupbn up_on_b up_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xuppn upb vdd up_pass vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ delay close to xupap
xuppp upb vss up_pass vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xupcp up_on up_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ wider, it drives the dummy too
xupcn up_on up_pass vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xdnap dn_buf dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as on the up side
xdnan dn_buf dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdnbp dn_on dn_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnbn dn_on dn_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdnpn dn vdd dn_pass vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdnpp dn vss dn_pass vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdncp dn_on_b dn_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xdncn dn_on_b dn_pass vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* hold
xinvhold cp_hold vss vss vdd vdd hold_b sky130_fd_sc_hd__inv_1
xinvhold2 hold_b vss vss vdd vdd hold_on sky130_fd_sc_hd__inv_1

* dump buffer
xmdt dump_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 23 uA, covers a whole source when only one side is on
xmdin dump_mir vctrl dump_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold leaves the tail headroom at vctrl 0.8 v
xmdfb dump dump dump_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmdin
xmdm dump_mir dump_mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, the standard pfet needs about 1 v at ss and puts xmdin in triode
xmdo dump dump_mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmdm
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, the follower's only pole, 11 to 19 MHz without peaking

* preset reference
* The level is 1.35 vgs of a weakly inverted nfet plus the drop of half the beta multiplier's current in xrk. At slow
* the vgs falls by about as much as the drop rises, and the reverse at fast, so the level stays within about 6 mV of
* 1.05 V and follows vdd only through the reference current.
xinvpre cp_preset vss vss vdd vdd preset_b sky130_fd_sc_hd__inv_1
xinvpre2 preset_b vss vss vdd vdd preset_on sky130_fd_sc_hd__inv_1
xmpr pre_src bm_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of xmbp1, 5 uA
xmprs pre_ref preset_b pre_src vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the branch when the preset is off
xrk pre_ref pre_mid vss sky130_fd_pr__res_high_po_0p35 l=39.6 $ 40 k, 0.2 v at 5 uA
xmnr pre_mid pre_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion at 4.7 uA
xrga pre_mid pre_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=56.5 $ with xrgb multiplies the vgs by 1.35, trimmed for 1.05 v at tt, and stays xhigh because only the ratio counts
xrgb pre_gate vss vss sky130_fd_pr__res_xhigh_po_0p35 l=160.32 $ 1.2 M, about 0.5 uA

* preset driver
* A symmetrical ota with 12:1 output mirrors drives vctrl directly and senses it through a
* pass gate. With cp_preset low every branch is cut, the output gates are at the rails and
* only drain and pass-gate junctions touch vctrl.
xmpt pre_tail_d nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 13 to 15 uA
xmpts pre_tail preset_on pre_tail_d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpin pre_a pre_ref pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for weak inversion, most gm for the current
xmpfb pre_b pre_sense pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmpin
xmpla pre_a pre_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmplb pre_b pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmpla
xmpou vctrl pre_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 12 times its input branch, about 80 uA at rest
xmplm pre_n pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmpla
xmpln pre_n pre_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpod vctrl pre_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmpou in current
xmpua pre_a preset_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks xmpou off
xmpub pre_b preset_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks xmplm off
xmpdn pre_n preset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks xmpod off
xmpsn vctrl preset_on pre_sense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ carries no current, minimum
xmpsp vctrl preset_b pre_sense vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
cw0 bm_p vss 2f $ local
cw24 tr_p vss 2f $ local
cw1 nbias vss 6f $ bias rail to five sinks
cw2 nbias_cas vss 4f $ bias rail to three cascodes
cw3 pbias vss 3f $ bias rail to two sources
cw4 pbias_cas vss 3f $ bias rail to two cascodes
cw5 up_node vss 1f $ local
cw6 dn_node vss 1f $ local
cw7 vctrl vss 12f $ long net to the filter and regulator, and the preset driver
cw8 dump vss 3f $ buffer to four switches
cw9 up_on vss 1f $ local
cw10 up_on_b vss 1f $ local
cw11 dn_on vss 1f $ local
cw12 dn_on_b vss 1f $ local
cw13 up_buf vss 0.5f $ local
cw14 up_pass vss 0.5f $ local
cw15 dn_buf vss 0.5f $ local
cw16 dn_pass vss 0.5f $ local
cw17 up_mid vss 0.5f $ local
cw18 dn_mid vss 0.5f $ local
cw19 pre_ref vss 1f $ local
cw20 pre_a vss 1f $ to the output mirror
cw21 pre_b vss 1f $ local
cw22 pre_n vss 1f $ to the output mirror
cw23 pre_sense vss 1f $ local
.ends charge_pump
