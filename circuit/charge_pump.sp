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
xmt2 tr_p tr_n tr_r vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold lowers tr_n, which leaves xmtp1 drain room at ss and -40 c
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
xmtp1 tr_n tr_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold and wide for drain room under tr_n, the standard pfet leaves xmt2 none at ss
xmtp2 tr_p tr_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmtp1
xmtp3 nbias_cas tr_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmtp1

* start-up
* the pull-up is two l = 10 um devices in series, because one l = 20 um pfet has no valid model at ss, 105 c
xmsp1 start_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
xmsp2 start vss start_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xmsp1
xmsn start bm_n start_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with xmsn2, so start stays up until both references run
xmsn2 start_low tr_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmsn
xms bm_p start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only has to leave the zero-current state
xms2 tr_p start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xms

* nmos reference
xrcn nbias_cas nbias vss sky130_fd_pr__res_high_po_0p35 l=28.5 $ 30 k, about 0.37 v of sink vds, 50 mV past vdsat at slow
xmn0 nsrc0 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vdsat 0.09 to 0.13 v, large area for matching
xmnc0 nbias nbias_cas nsrc0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow to keep dn_node small

* pmos reference
xmn2 nsrc2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmn0
xmnc2 pbias nbias_cas nsrc2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its drain sits on pbias, 0.15 v above pbias_cas, for headroom at ss and -40 c
xmpb pcas_top pcas_top vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=3 mult=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a quarter of xmp0 at a quarter of its current, so the same vsg
xrcp pcas_top pbias_cas vss sky130_fd_pr__res_high_po_0p35 l=40.5 $ 42 k at 3.3 uA, puts the cascode gates 0.14 v below pbias
xmn3 pbias_cas nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a quarter of xmn0, sinks the cascode bias branch
xmpc0 pbias pbias_cas psrc0 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short and wide, low vdsat for headroom at vctrl 1.3 v
xmp0 psrc0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=12 mult=12 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ vdsat 0.10 to 0.12 v, large area for matching

* up source
* The idle current of each side is steered into dump, which the buffer holds at vctrl, so
* up_node and dn_node sit at the same voltage whichever way the current goes.
xmp1 psrc1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5.06 l=2 m=12 mult=12 ad=1.47 as=1.47 pd=10.7 ps=10.7 $ 1.2% wider than xmp0, which cancels the down sink's excess from unequal vds
xmpc1 up_node pbias_cas psrc1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xmpc0
xmpup vctrl up_on_b up_node vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low threshold for overdrive at vctrl 0.8 v and -40 c
xmpdummy vctrl up_on vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half of xmpup cancels its overlap charge
xmpdump dump up_on up_node vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xmpup

* down sink
* The down switches are pfets in a well of their own, tied to vctrl on the vctrl path and to dump on the dump path,
* because an nfet switch at vctrl has no overdrive above about 1 V at ss and acts as a follower.
xmn1 nsrc1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmn0
xmnc1 dn_node nbias_cas nsrc1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmnc0
xmpdown dn_node dn_on_b vctrl vctrl sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ a pfet as on the up side, an nfet has no overdrive near the preset at ss
xmpdown_dummy vctrl dn_on vctrl vctrl sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half of xmpdown cancels its overlap charge
xmpdown_dump dn_node dn_on dump dump sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xmpdown

* input buffers
* Two light inverters on each input keep the pfd's load small and alike on upb and dn, for which its output widths
* are balanced. The wider second nfet on the down side trims the static offset to within 5 ps at every corner.
xupbuf1p up_input upb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupbuf1n up_input upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xupbuf2p upb_input up_input vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xupbuf2n upb_input up_input vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdnbuf1p dnb_input dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as on the up side
xdnbuf1n dnb_input dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdnbuf2p dn_input dnb_input vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnbuf2n dn_input dnb_input vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78

* switch drive
* Each switch gate is two stages from its input buffer, so the pair changes over at one instant. The up switch to vctrl and the
* down dump switch follow two inverters, the other two a pass gate and an inverter, since all four are pfets and dn
* is high when active. Hold steers both currents into dump in the last stage, a nand for each vctrl switch and a nor
* for each dump switch. No switch is in series with vctrl, so with the pfd idle the release moves no switch gate and
* puts no charge of its own on the filter.
xupap up_buf upb_input vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xupan up_buf upb_input vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xupbp up_on_b up_buf vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the strong pull-up trims the up pulse to the down pulse's width at the switch
xupbn up_on_b up_buf up_on_low vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-down, see xupbp
xupbs up_on_low hold_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so the nand's pull-down is close to xupbn's alone
xupbh up_on_b hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds xmpup off
xuppn upb_input vdd up_pass vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ delay close to xupap
xuppp upb_input vss up_pass vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xupcs up_on_high held vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ wide, so the nor's pull-up is close to xupcp's alone
xupcp up_on up_pass up_on_high vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.62 as=1.62 pd=11.78 ps=11.78 $ drives xmpdump and the dummy, half again xupbp's load
xupcn up_on up_pass vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.566 as=0.566 pd=4.48 ps=4.48
xupch up_on held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds xmpdump on
xdnap dn_buf dn_input vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as on the up side
xdnan dn_buf dn_input vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdnbs dn_on_high held vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ as xupcs
xdnbp dn_on dn_buf dn_on_high vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.62 as=1.62 pd=11.78 ps=11.78 $ as xupcp
xdnbn dn_on dn_buf vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.566 as=0.566 pd=4.48 ps=4.48
xdnbh dn_on held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds xmpdown_dump on
xdnpn dn_input vdd dn_pass vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half of xuppn, slows the pass path to the down switch to the other path's delay
xdnpp dn_input vss dn_pass vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdncp dn_on_b dn_pass vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives xmpdown alone, as xupbp drives xmpup
xdncn dn_on_b dn_pass dn_on_low vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdncs dn_on_low hold_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xupbs
xdnch dn_on_b hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds xmpdown off

* hold
xinvhold cp_hold vss vss vdd vdd hold_b sky130_fd_sc_hd__inv_1
xinvhold2 hold_b vss vss vdd vdd held sky130_fd_sc_hd__inv_1

* dump buffer
xmdt dump_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 92 uA, because dump's offset with one side on comes off the up cascode's room at vctrl 1.3 v
xmdin dump_mir vctrl dump_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold leaves the tail headroom at vctrl 0.8 v, wide for gm
xmdfb dump dump dump_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmdin
xmdm dump_mir dump_mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, the standard pfet needs about 1 v at ss and puts xmdin in triode
xmdo dump dump_mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmdm
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, the follower's only pole

* preset reference
* The level is 1.35 vgs of a weakly inverted nfet plus the drop of half the beta multiplier's current in xrk. At slow
* the vgs falls by about as much as the drop rises, and the reverse at fast, so the level stays within about 6 mV of
* 1.05 V and follows vdd only through the reference current.
xinvpre cp_preset vss vss vdd vdd preset_b sky130_fd_sc_hd__inv_1
xinvpre2 preset_b vss vss vdd vdd preset_on sky130_fd_sc_hd__inv_1
xmpr pre_src bm_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of xmbp1, 5 uA
xmprs pre_ref preset_b pre_src vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold for overdrive at the preset level at ss and -40 c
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
cw8 dump vss 3f $ buffer to two switches
cw25 vctrl vss 8f $ n-well of the down switches on the vctrl path
cw26 dump vss 8f $ n-well of the down switches on the dump path
cw9 up_on vss 1f $ local
cw10 up_on_b vss 1f $ local
cw11 dn_on vss 1f $ local
cw12 dn_on_b vss 1f $ local
cw13 up_buf vss 0.5f $ local
cw14 up_pass vss 0.5f $ local
cw15 dn_buf vss 0.5f $ local
cw16 dn_pass vss 0.5f $ local
cw27 upb_input vss 1f $ to both branches
cw28 dn_input vss 1f $ to both branches
cw17 hold_b vss 2f $ to the two nands
cw18 held vss 2f $ to the two nors
cw19 pre_ref vss 1f $ local
cw20 pre_a vss 1f $ to the output mirror
cw21 pre_b vss 1f $ local
cw22 pre_n vss 1f $ to the output mirror
cw23 pre_sense vss 1f $ local
.ends charge_pump
