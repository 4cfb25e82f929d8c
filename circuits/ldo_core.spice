* ldo_core

.subckt ldo_core vin vout vref vfb ib en vss

* enable buffer
* The input inverter is long with a wide pfet, so its threshold sits near vin/2 and an en level
* below vin costs little crowbar current. Every switch sees enb or en_on at full swing.
xinv_p enb en vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf_p en_on enb vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_n en_on enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias input and mirrors
* Every PMOS unit is w=2 l=2 at 0.1 uA, short enough to keep Vsg below 1 V at the slow corner.
xpb_diode ib ib vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Kick the mirror gates down when en rises, because 0.1 uA alone takes about 5 us to discharge
* them at the slow corner. The diode clamps the kick.
xc_kick enb ib sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xpb_nref nref_d ib vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.1 uA into the NMOS reference
xnb_diode nref_d nref_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference for the l=8 sink units, long to match them at 0.1 uA
xpb_cas vcas ib vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ two units, 0.2 uA into the cascode bias diode
xnb_cas vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.73 V, fold node near 0.25 V
xc_cas vcas vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ holds vcas while Cc pulls tens of microamperes through the cascode

* reference boosts
* While the latch is set, nref_d and vcas get extra mirror units from ib, each with matching diode
* units, so they charge several times faster and settle at their own levels. Taking the boost from
* ib means the NMOS sinks can never come up ahead of the PMOS side and the OTA.
xp_nref_boost nref_boost ib vin vin sky130_fd_pr__pfet_01v8 w=12 l=2 nf=6 ad=1.74 as=1.74 pd=14 ps=14 $ six units, 0.6 uA more into nref_d
xp_nref_boost_sw nref_d armedb nref_boost vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, a switch in series with the boost units
xn_nref_boost_sw nref_d armed nref_boost_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, a switch in series with the boost diodes
xn_nref_boost nref_boost_d nref_d vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 nf=6 ad=0.87 as=0.87 pd=8 ps=8 $ six diode units for the six boost units
xp_cas_boost cas_boost ib vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ two units, 0.2 uA more into vcas
xp_cas_boost_sw vcas armedb cas_boost vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, a switch in series with the boost units
xn_cas_boost_sw vcas armed cas_boost_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, a switch in series with the boost diode
xn_cas_boost cas_boost_d vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a copy of xnb_cas for the two boost units

* OTA
xpt_tail tail ib vin vin sky130_fd_pr__pfet_01v8 w=12 l=2 nf=6 ad=1.74 as=1.74 pd=14 ps=14 $ six units, a 0.6 uA tail
xp_ref da vref tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion at the whole tail
xp_fb vctrl vfb tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* loads of five w=1 l=4 units a side, the unit of the start-up detector
xn_load_a da da vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.73 as=0.73 pd=7 ps=7 $ 0.3 uA a side in weak inversion, long for matching
xn_load_b vctrl da vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.73 as=0.73 pd=7 ps=7 $ matched to xn_load_a
* While the latch is set, one unit of current holds da near its working level, because from the
* few nA of a far-off input it took about 0.4 us to charge, and the detector and the start-up
* sink's fade lagged the ramp by that much. xp_detect and xp_drive each carry one unit more, so
* the detector's threshold and the sink's fade stay near where they were. After the latch clears
* the detector sits high at balance, which nothing reads.
xp_da_boost da_boost ib vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one whole unit, because a w=1 device carried as much as a unit at the slow corner
xp_da_boost_sw da armedb da_boost vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, a switch in series with the boost unit
xc_ctrl vctrl vss sky130_fd_pr__cap_mim_m3_1 w=90 l=90 $ 16 pF, OTA integrator near a quarter of gm(MC)/Cc

* start-up detector
* The detector compares the reference-side current with 1/2.4 of the tail. It is high while vfb
* sits more than about 11 mV below vref, and has 20 % of margin at balance.
xp_detect detect ib vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.16 pd=10 ps=10 $ 0.4 uA, the da boost's unit above 0.3 uA
xn_detect detect da vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=6 ad=0.87 as=0.87 pd=8 ps=8 $ six load units
xp_turn turn ib vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_turn turn detect vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* control transistor
xmc fold vctrl vout vout sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ 0.4 uA, the fold sink less the pass gate source

* output floor sink
xn_floor vout nref_d vss vss sky130_fd_pr__nfet_01v8 w=15 l=8 nf=15 ad=2.2 as=2.2 pd=18 ps=18 $ 1.5 uA, MP floor above 2 uA with the divider and MC

* fold node sink and cascode
xnf fold nref_d vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=16 ad=2.3 as=2.3 pd=20 ps=20 $ 1.6 uA, so MC keeps a quarter of it against mirror errors at the slow corner
xn_cas pg vcas fold vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32 $ 1.2 uA at rest, three times MC
xc_comp vout fold sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF, the gate moves about (Cc + Cm)/(Cg + Cm) times a dip

* starvation sink
* A half-size replica of MC feeds the sense diode, and held is a slow copy of sense. The shortfall
* is 0.45 of the held current less 0.8 of the present one, so it stays zero at rest at every corner
* and mismatch sample, and it grows once MC falls below about half its rest.
* held follows sense through a transconductor: a pair on 9 to about 22 nA into 1 pF, linear for small
* differences and slew-limited alike in both directions, so held settles at the mean of sense and
* cannot be pumped above MC's rest by a run of events. held is discharged while the latch is set,
* because MC runs near twice its rest when the latch clears at the slow corner.
* The sink is limited to 0.2 uA plus ten times a 1/200 copy of MP's current. Near no load MP
* carries a few microamperes, so the sink cannot throw the pass gate far below its rest and start a
* limit cycle; after a load step MP's current, and with it the limit, grows as the gate comes down.
* A limit of twice that copy, or a quarter or half of the sink without a limit, cycled in mismatch
* samples at the slow corner.
xmc_sense sense vctrl vout vout sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ two fingers of MC, half of its current
xn_sense sense sense vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32 $ l=1, so drain-induced shifts of its copies stay small at the fast corner
xp_follow_tail follow_tail ib vin vin sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 9 nA at the slow corner and -20 C, so held slews near 10 mV/us and is ready about 60 us after the clear; as small a load on ib as the filter it replaced
xp_follow_sense follow_d sense follow_tail follow_tail sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ lvt for headroom above sense at 1.5 V; large, so the offset stays near 2 mV sigma
xp_follow_held held held follow_tail follow_tail sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ matched to xp_follow_sense
xn_follow_diode follow_d follow_d vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, for matching at a few nA
xn_follow_mirror held follow_d vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xn_follow_diode
xc_held held vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, so the 1 to 2 us of a step's starvation moves held by about 10 mV
xs_held held armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
xn_held held_mirror held vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 nf=2 ad=1.3 as=1.3 pd=10.16 ps=10.16 $ 0.45 of xn_sense
xp_held held_mirror held_mirror vin vin sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=1.16 as=1.16 pd=10 ps=10 $ long, for matching
xp_held_copy shortfall held_mirror vin vin sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=1.16 as=1.16 pd=10 ps=10 $ matched to xp_held
xn_present shortfall sense vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ 0.8 of xn_sense, so the held copy reads 0.60 to 0.66 of it at rest
xn_shortfall shortfall shortfall vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, so the node charges fast
xn_starve fold shortfall starve_s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10 ps=10 $ 20 to 60 times the shortfall, since the minimum-width diode sits above its copies
xp_sink_copy sink_copy pg vin vin sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3 $ one finger of MP, 1/200 of its current
xn_sink_copy sink_copy sink_copy vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode of the limit
xn_sink_limit starve_s sink_copy vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ ten times the copy: about 0.15 uA at no load, 0.6 uA at 10 uA, 100 uA at 2 mA
xn_sink_floor starve_s vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a copy of xnb_cas, 0.2 uA that the sink may draw with MP off, which catches the dip after a release; on vcas, whose capacitor hides its gate
xn_block rise shortfall vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ holds the rise pull-up off while MC is starved

* start-up latch
* armed is set while the regulator is disabled, or at power-on (below), and cleared at the first
* crossing, when turn rises. The start-up sink, the vctrl preset, the reference boosts and the rise
* lock-out act only while it is set, so a later dip can never start them again. The holding
* inverters are long, so the clear device wins. The drawn wiring holds armed nearer vss than armedb,
* so a fast supply ramp alone can leave the latch cleared; xc_set makes it come up set.
xp_hold armed armedb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_hold armed armedb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_holdb armedb armed vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_holdb armedb armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc_set armed vin sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 145 fF, several times armed's wiring to vin, so armed follows a supply ramp until the inverters wake
xn_clear armed turn clear vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short and wide, so it overpowers the l=4 holding inverter
xn_clear_gate clear vout vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no clear while vout is below an NMOS threshold

* power-on set
* With en tied to vin the latch is never set by en, and the detector reads balance while it has
* no headroom. A weak copy of ib therefore sets the latch through armedb whenever the bias runs
* and vout is still below about 0.5 V, and the clear waits for vout above an NMOS threshold.
xp_power por ib vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 30 nA, drawn through xn_power_sense whenever vout is up
xn_power_sense por vout vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers xp_power with vout above about 0.5 V
xn_power armedb por vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the l=1 holding inverter

* start-up sink
* A second copy of the detector is a diode, so the start-up sink carries 12 times the amount by
* which vfb's side leads. It runs at about 5 uA while vout is far below its target, carries Cc's
* charging current as vout ramps, and fades out over the last 100 mV with no comparator delay.
xp_drive drive ib vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.16 pd=10 ps=10 $ 0.4 uA, the da boost's unit above 0.3 uA
xn_drive drive da vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.73 as=0.73 pd=7 ps=7 $ fades out at balance, past the detector threshold
xn_drive_diode drive drive vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the unit that xn_start copies twelve times
xn_start fold drive vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=1.74 as=1.74 pd=14 ps=14 $ 12 times the lead

* fold clamp
* Holds the fold node below about 0.6 V when vout stands above its target, so that Cc keeps its
* charge and the cascode answers at once when vout comes back.
xn_clamp fold fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off at the fold node's 0.15 V, conducts near 0.6 V

* rise lock-out
* The lock-out ends about 1 us after the latch clears, because vout is still rising at 30 to
* 50 mV/us then, past the rise sense's threshold, and the pull-up lifted the pass gate so far
* that vout fell 30 mV and recovered only through the OTA.
xn_lock lock armed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, only discharges the 50 fF lock node
xp_lock lock ib vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 30 nA, drawn only while the latch is set
xc_lock lock vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, about 1 us of lock-out at the slow corner

* vctrl preset
* While the start-up sink runs, a replica of MC holds vctrl at vout less MC's own Vsg, so vctrl
* cannot run ahead of vout and nothing winds up.
xmc_preset preset vctrl vout vout sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=32 ad=46 as=46 pd=340 ps=340 $ eight times MC, so the slewing current of vctrl costs little Vsg
xn_preset_sw preset armed vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, carries only the replica current
* The preset sink has its own reference diode, fed only while the latch is set, so a latch
* caught half way in an operating point cannot pull nref_d and every other sink down.
xp_preset_src preset_s ib vin vin sky130_fd_pr__pfet_01v8 w=6 l=2 nf=3 ad=0.87 as=0.87 pd=8 ps=8 $ three units, 0.3 uA, so gpreset comes up with nref_d
xp_preset_sw gpreset armedb preset_s vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, passes 0.3 uA
xn_preset_diode gpreset gpreset vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 nf=3 ad=0.44 as=0.44 pd=4.3 ps=4.3 $ three l=8 units, 0.1 uA each, that xn_preset_sink copies fourteen times
xn_preset_off gpreset armedb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, only holds gpreset low
xn_preset_sink vctrl gpreset vss vss sky130_fd_pr__nfet_01v8 w=14 l=8 nf=14 ad=2 as=2 pd=16.5 ps=16.5 $ 1.4 uA, so with vctrl's slewing current at the crossing the replica runs near eight times MC

* pass gate source
xp_pgsrc pg ib vin vin sky130_fd_pr__pfet_01v8 w=24 l=2 nf=12 ad=3.5 as=3.5 pd=28 ps=28 $ 1.2 uA, twelve units

* rise sense and pull-up
* The sensed current is compared with a 0.4 uA keeper, so slow drifts give no boost and only the
* excess of a fast rise reaches the lift diode.
xc_rise vout rise sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF, 25 mV/us past the keeper at rest
xp_rise_bias rise ib vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.1 uA
xn_rise rise rise vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long and wide, so mismatch cannot eat the keeper margin
xn_lift lift rise vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=1.16 pd=10 ps=10 $ 0.2 uA at rest
xp_keep lift ib vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.16 pd=10 ps=10 $ 0.4 uA, twice the lift's rest, so mismatch cannot fire the pull-up at DC
xp_lift lift lift vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the unit that xp_pullup copies four times
xp_pullup pg lift vin vin sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.16 pd=10 ps=10 $ four times the excess, as strong as before with the doubled sense

* pass device
* The metal strap splits the pass gate, so that the loop testbench can open it for a series probe.
rgate pg pass sky130_fd_pr__res_generic_m1 w=1 l=1
xmp vout pass vin vin sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=200 ad=150 as=150 pd=1200 ps=1200 $ 2 mA at Vsg 1.04 V, ss and -20 C
xc_miller vout pass sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF, about the gate's own, for margin at 2 mA

* disable switches
* Minimum size, because they carry no current while the regulator runs.
xs_vbp ib en_on vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_pg pg en_on vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_lift lift en_on vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_lift_start lift lock vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no rise boost while the start-up sink runs and for about 1 us after
xs_detect detect en_on vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_armed armed en_on vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_drive_run drive armedb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_nref nref_d enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_cas vcas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_preset gpreset enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_drive drive enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_ctrl vctrl enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_rise rise enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ldo_core
