Design failures
===============

Each failure we met, with its cause and the fix. Figures are from schematic runs.

Rectifier
---------

Aux diode from the stage output
   With each auxiliary PMOS diode-connected from the stage output down to the main PMOS
   gate, the gate node has only a pull-up. In a precharged run its DC level stays where the
   operating point left it, close to the output, and the main PMOS never turns on: the
   rectifier alone gave 0.57 V from a 0.8 V differential drive at tt. We turned the diode
   round, from the gate node down to the stage input. It now clamps the top of the gate
   swing a diode above the stage input, which sets the gate's DC level without a bias
   current (1.23 V from the same drive).

Tank capacitance off centre
   With 50 units of fixed boost capacitance the best TUNE code was 5 at tt and 7, the end
   of the range, at ff_hot. We raised the fixed part to 55 units, so tt now picks code 3.

Device stress at full power
   At 0 dBm into 1 MOhm the pump can't take the excess: each pump capacitor would have to
   move 2.5 V a half cycle to pass 0.3 mA. The tank rings up instead, and the first run
   showed 3.3 V across the boost capacitor and 2.37 V between a stage-1 PMOS gate and its
   drain, against the 1.98 V limit. Two tries failed. Shunts from ANT_P and ANT_N to GND,
   gated from the limiter, conducted on every negative half cycle and took the tt output
   at -12 dBm from 1.39 V to 1.25 V. An AC-coupled PMOS across the antenna, biased at VOUT,
   settled over tens of microseconds through its bias resistors and drifted in the measured
   window. The fix is an NMOS shunt across RF_P and RF_N on the limiter's gate, with the
   rectifier inputs returned to v1 instead of GND, so the shunt's channel never goes below
   ground and stays off at -12 dBm.

Cold start at -15 dBm
   From 0 V every TUNE switch was off, so the tank started at its highest frequency, and
   at -15 dBm the pump settled in a low state instead: 0.44 V at tt and 0.13 V at ff_hot
   after 150 us, where a precharged run held 1.12 V at tt. The switches were gated from
   VOUT, so they could not close before VOUT was up. The bank steps are now closed by
   metal straps, a mask option for each process corner, and need no supply.

Pump gate nodes with no DC level
   Each aux diode only pulls its gate node down, so the node drifted for hundreds of us
   from wherever the operating point or a bench's ``.ic`` put it: at tt, -12 dBm, the
   stage-1 gate means fell by 1 mV/us and the output with them. A small PMOS diode from
   the stage output now holds each gate node up, and the period means settle within 20 us.
   With the 0.42/1 aux diodes of the first cut the pull-ups cost 40 to 120 mV of output;
   wider aux diodes (16/0.5) brought it back.

Aux diode strength
   With 4/0.5 standard-threshold aux diodes the gate clamp sits a full PMOS threshold above
   the stage input. Runs with ss transistors at 0 C fell from a 1.3 V precharge to 0.9 V and
   were still rising at 120 us. Low-threshold aux diodes settled there in 30 us but dropped
   the ff transistors at 70 C to 0.89 V, because the gates sat below the stage input and the
   main PMOS conducted in reverse. We chose 16/0.5 aux diodes, the stage-2 ones in wells of
   their own, tied to the gate node, so they have no body effect. The runs behind the choice
   had the MIM at its typical value and fixed codes, so they compared the diodes, not the
   corners; at the locked corners the output now settles at 1.437, 1.550 and 1.262 V (tt,
   ss_cold, ff_hot, schematic core).

Rectifier inputs settling
   The inputs return to v1 through a resistor on about 77 pF, mostly C_D. At 1 MOhm their
   level moved for 200 us and more; at 0.45 MOhm it was still 18 mV off at the end of a 40 us
   run. Loss times settling time is fixed near 0.3 us at -12 dBm, so settling within the run
   costs more than the plan's 1 %: 0.15 MOhm spends 2.8 % and settles in about 12 us.

Tank bank off centre after the rectifier change
   With the wider aux diodes and 60 pF of C_D the TUNE search picked code 0, the end of
   the range, at ss_cold, and the current still fell from code 0 to code 1, so the tank sat
   below its optimum there. From 0 V at -15 dBm the output then stalled near 0.2 V at
   ss_cold, with the RF shunt, whose gate the carrier pumps to about 0.15 V, taking part of
   the little swing there was. 51 units of fixed boost capacitance in place of 55 centre the
   bank (codes 1, 3 and 6 at ss_cold, tt and ff_hot), and the same start reaches 1.0 V in
   20 us.

Tank swing at 0 dBm
   Once the gate nodes settled, the boost capacitor across ANT_P and ANT_N reached 2.05 V
   at tt at 0 dBm, against 1.98 V (harvest bench, whole run). What holds the tank is the RF
   shunt, through the loop from VOUT to the limiter's gate, and the swing across C_D adds
   to the swing at the rectifier inputs. In runs with the MIM at its typical value, a shunt
   of twice the width held tt but not ss transistors at 0 C, where the shunt's gate is
   lowest; C_D of 60 pF a side closed the gap. The settled figure is now 1.85 V at ss_cold
   (signoff run).

Rectifier layout
----------------

Gate nodes coupled to the wrong phase
   In the first routing of the core, ga ran under the a plates, the ga and gb buses ran side
   by side, and the full-width bottom-plate tabs passed under the RF_P and RF_N buses. The
   extracted core's output fell from 1.28 to 1.17 V at tt on its block bench. The gate
   lines now run under plates of their own phase, the buses are fed through 1 um necks,
   and the RF buses lie between the array and the bottom-plate buses.

Short block runs read high at ss_cold
   At a 0.85 V drive the core's gate nodes settled with a time constant near 140 us at
   ss_cold, so an 80 us run read 1.215 V against 1.11 to 1.13 V settled, and the block bench
   had to run 1 ms (20 minutes a corner). At 1.0 V of drive, the level the whole circuit
   reaches at -12 dBm, and with the 0.15 MOhm input returns, the core settles within 100 us
   and the bench runs 150 us.

Limiter
-------

Pull-down too small
   res_high_po is about 1 kOhm per um at 0.35 um width, so a 100 um strip is only
   100 kOhm. The stack current set the onset and the clamp never reached 0.2 mA by 1.9 V.
   We use 4 MOhm in eight 500 um strips.

Long NMOS as the pull-down
   It conducts more when cold, and the onsets spread to 1.32, 1.57 and 1.76 V at ff_hot, tt
   and ss_cold. A res_high_po pull-down replaced it.

Stack body at GND
   The body effect cut the gate's tracking of VOUT to 0.65 to 0.7. Each stack device now
   has its body at its source, in its own p-well in deep n-well.

Missing model bins
   nfet_01v8 has no bin above L = 20 um or above 1000 um of total width, and at W = 0.42,
   L = 20 the ss model fails its parameter check. The clamp is 800 um and the stack
   devices are 4 um long.

Bias
----

Mirror too large
   A 40/40 PMOS mirror put about 12 pF on its gate and the bias had not settled 25 us after
   the ramp. It is now 8/8 with a cascode on M2.

Slow settling at K = 3
   The loop's time constant was 4 us and start-up took 16.5 us at ss_cold. K = 9 with
   6 MOhm fixed it.

Start-up injected into VREF
   It pushed VREF to 0.9 V, and a weaker injector never started the loop at ff_hot. The
   start-up now pulls the mirror gate down and is a latch.

Start-up release on a leak
   PMOS leakage at ff_hot lifted the release node with VOUT on a 100 us ramp, so the
   start-up never engaged and the loop self-started late, 67 us. The release device is now
   gated by the latch.

Long inverter PMOS in the start-up
   An L = 4 inverter released the latch at 0.3 V, before the loop could run, and the
   100 us ramp at ff_hot read 90.8 us. It is back at L = 1.

Power-good detector
-------------------

Flag up during the ramp
   On a slow ramp the bias starts near 0.56 V and VREF then needs 10 us or more to settle.
   VDIV tracks VOUT at once, so it sits just above the lagging VREF, and the flag rose at
   0.56 V (flag over output 0.99 at every corner, against 0.25). We hold the flag low, and
   the comparator's latch in its low state, until a small standard-threshold NMOS on VREF
   outruns half the unit current, through 0.8 pF, which adds about 10 us. A first try with
   an lvt replica of the reference NMOS loaded VREF with its gate area and slowed the bias
   further, and a diode-stacked replica released at tt only after VREF had settled, and too
   early at ff_hot.

Flag coupled up at low rail
   Below 0.3 V nothing pulls FLAG down hard, and the ramp coupled through the pull-up and
   the load's gate to about 0.3 of VOUT. A 20 fF MIM on FLAG brings it under 0.2.

Output stage switched before the latch
   FLAG drifted while the first stage was still soft. The pull-up is now three times the
   A-side diode against an 11 nA sink.

Width ratios shifted the threshold
   Different finger widths moved the devices' thresholds and the hysteresis. The loads are
   equal 0.5 um fingers with ratios by finger count.

Leakage at ff_hot
   At L = 0.5 to 1 the PMOS devices leaked 36 nA, and the comparator drew 80 nA. The PMOS
   are 2.5 um long.

False power-bad on a field return
   The start-up hold's node HOLD sat on a 0.8 pF MIM to VOUT. When the carrier returned
   after a 10 us gap at 0 dBm, the output rose from 1.04 to 1.61 V within 0.5 us, HOLD
   followed to 0.53 V, and its pull-down held FLAG at 0 V for 2 us with the output over
   1.5 V (field_gap, tt). The hold is now driven: a node released by VREF through two long
   standard-threshold devices, a delay node charged by 0.2 I_U and reset at once, and an
   inverter that drives HOLD. Only the release node sees VOUT, through 32 fF. The lowest
   FLAG over VOUT through that gap now reads 0.970 (field_gap, tt, signoff run).

Flag that fell 300 mV late
   On the discharge of a 100 kOhm load after the carrier is cut (tau 5 us) FLAG fell
   through half of VOUT at 0.49 V at tt, where the slow ramp puts the falling threshold at
   0.80 V. The pull-down and the latch ran on the starving bias, and the falling VOUT drove
   HOLD under ground. Three causes were left once the latch was rebuilt: the input device
   on VDIV sits in triode while FLAG is high and puts 25 fF of channel charge on X; VREF
   drooped 13 mV at tt and 20 mV at sf and 0 C during the fall, because the bias's
   cascode node holds charge to ground; and at sf and 0 C the W/L 0.5 mirror left the
   other input device in triode. A smaller input pair, a W/L 1 mirror, 20 fF from the
   bias's cascode node to VOUT, and the hysteresis current steered into the tail while
   FLAG is high bring the fall to 0.766 to 0.807 V at the seven corners and crossings
   run (pg_events, schematic). Tried first: the tail boost alone (+5 mV), a smaller mirror (+3 mV), a
   0.5/1 or 1/2 input pair (hysteresis under 40 mV in 30 samples at ss_cold), a W/L 2
   mirror (44 mV at ss_cold, 101 mV at ff_hot_high), 500 fF on VREF (the bias did not
   start at sf_cold), 100 fF from MIRROR to VOUT (2.5 mV).

Hysteresis lost at fs and 70 C
   At fs and 70 C the lvt PMOS threshold falls to about 0.15 V. The off device of the
   cross-coupled PMOS loads leaked a tenth of the tail, which pulled the two trips together
   (22 mV of hysteresis), and the off pull-up leaked 2 nA into FLAG, which its hold
   pull-down could not outrun below 0.28 V of VOUT (early flag 0.90). The hysteresis now
   comes from an NMOS current ratio switched by a standard-threshold device, and the
   pull-up has a 4 um series PMOS that is off during the hold. Lighter PMOS loads
   (L 5 to 10) failed at ss and 0.8 V; an lvt hysteresis switch leaked at ff_hot (27 mV);
   a PMOS switch gated by FLAG had no headroom at ss_cold (6 mV).

Early flag at sf and 0 C
   With the new comparator sf at 0 C read an early flag of 1.00. The bias's start-up
   latch (MS3, L 4) held RUN at 0.18 V until VOUT reached 0.71 V, so MS1 kept MIRROR low
   and the multiplier ran at five times its current (VREF 0.68 V, tail 182 nA). That tail
   pulled the mirror's diode node near ground, and the early VREF released the hold. With
   MS3 at L 20 the latch releases at 0.63 V with VREF under 0.25 V, and the early flag reads
   0.067.

Floating TRIM pins
   Each TRIM pin was only a PMOS switch's gate. Left open, the pins charged through the
   switches' gate coupling to 0.62 of VOUT, half-closed every switch and read as code 111:
   the rising threshold moved 55 mV up, to 0.935 V at tt (trim_float on a copy without
   keepers). A keeper on each pin, an inverter that turns a small pull-up (TRIM2) or
   pull-down (TRIM0, TRIM1) on only while the pin already sits at that level, holds the
   untrimmed code 100 with no static current, and a MIM unit on each pin picks the side
   as VOUT rises from 0 V. A tie overrides it. Open pins now read code 100 and the rise
   moves by 0 mV (0.8795 V, trim_float, tt).

TUNE picked by trial on links that can only be cut
   The test flow searched for the code that drives the most current into VOUT held at
   1.2 V. An uncut die is code 7, and each trial cuts a link for good: trying code 6 on a
   tt die cuts bit 0 and leaves code 3, its optimum, out of reach. The code is now
   predicted from one measurement of the uncut die, the capacitance across ANT_P and ANT_N
   (``benches/tune_predict.sp``), and the links are cut once.

TUNE read at a point that no powered die sits in
   The first rule read C7 by .ac at the operating point with VOUT held at 1.2 V and no
   carrier. The hints and the symmetric netlist held each pump stage's cross-coupled pair
   on its balanced point, 15.51 pF at tt, which is unstable: a die latches either way
   within 5 us. Read by transient as a tester meets it, 5 mV a side 20 us after VOUT is
   up, the tt die read 17.72 pF and the rule cut code 0 against the searched 3
   (tune_rule, extracted core). With code 0 at tt, -12 dBm into 100 kOhm, the harvest
   run failed its own check (precharge 0.867 V, 14.8 % under the run's final 1.017 V),
   and a start from 0 V settled at 1.057 V after 300 us with FLAG high (a scratch copy
   of cold_start), against 1.441 V with code 3. Grounding VOUT did not clear the latch:
   20 us after 20 us at 1.2 V the die read 16.96 pF. An .ac reading of the unpowered die
   is no better: with every node at 0 V the sign of each pump device's Vds is numerical
   noise that picks its source end, and the reading moved from 15.72 to 15.55 pF when
   two probe sources left the netlist. C7 is now read by transient on the unpowered die,
   where the signal swings each Vds both ways, the rule code = round(311.7 pF / C7 -
   16.82) is fitted to those readings at the nine mixes of process and passives, and
   the datasheet tells wafer test to read before any test powers the die.

Flag pulse on a brown-out return
   Settled at -12 dBm into 100 kOhm and the carrier cut for 10 us, the output fell to
   0.24 V and VREF to 0.28 V. The hold's delay node followed the falling output, so HOLD
   stayed low, and on the return the comparator, against a VREF near 0.38 V, decided that
   VDIV was above it: FLAG rose at 0.686 V of output (field_gap, tt, schematic core) and
   stayed up about 1 us before the hold caught it. The hold is now re-armed by the
   comparator's own fall once FLAG has been up (a latch, ARMED), its timer stays reset
   until the comparator is above again with the hold still on, and the timer runs only
   while VREF is above 0.93 of its level. Tried first, on the detector alone: resetting the
   hold on every fall of the comparator (FLAG rose about 10 us after every decision, the
   trim moved 20 mV and the discharge fall came at 0.741 V at tt), resetting the timer by
   a pulse at the fall (after a 7 us cut at ff_hot FLAG rose with VREF 4.6 % low), and a
   VREF monitor at L 4 (VREF 5 % low at FLAG's rise, ff_hot).

Cross-coupled loads, again
   The hysteresis was to come from cross-coupled positive feedback in the loads. A
   diode-plus-cross-coupled load of standard-threshold PMOS needs 0.89 V of VSG at 5 nA
   (W/L 1) at ss and 0 C and 0.92 V at sf and 0 C, above the 0.75 V at which the detector
   must work. In lvt PMOS the same VSG spans 0.04 V (fs, 70 C) to 0.48 V (sf, 0 C), so no
   size keeps the off device off at fs_hot with D's headroom at sf_cold; the first cut
   read 22.1 mV there. Switches gated straight from X and D, a cross-coupled pair on the
   two branches, lost half of I_H at fs and 70 C, where X less D is only about 50 mV
   (25 mV of hysteresis at fs_hot, 12 mV at sf_cold from 0.75 V). An NMOS
   diode-plus-cross-coupled latch fed from PMOS mirrors flipped 0.6 to 1 us after the
   trip, even at three times the mirror current, and FLAG fell late on a discharge. The
   cell now steers I_H between the branches from the comparator's buffered outputs, a
   ratio of NBIAS mirrors, and the specification's wording stays open
   (``comparator-topology``).

Sizes tried in the rebuilt comparator
   I_H at 0.25 of the tail brought the discharge fall to 0.745 V at sf_cold (0.23 kept).
   A W/L 8 mirror put the offset at 95 mV at fs_hot. A 3/3 input pair loaded X and the
   falling lag grew from 41 to 48 mV. An L 0.35 PMOS in the inverter on X leaked 0.39 uA
   at fs_hot. An L 8 PMOS in the HOLD inverter coupled the timer to 0.19 V on a 4 V/us
   ramp (early flag 0.23 at ff_hot). A timer reset device at L 0.5 overlapped FLAG's rise
   and read the trim thresholds 15 to 21 mV late. Without power-up capacitors the ARMED
   latch came up set and FLAG rose 7 us late. A 72 fF timer gave a 24.6 us return at
   ss_cold; 46 fF is kept. With no forced state during the hold, a lagging VREF latched
   the comparator high at fs_hot, and FLAG rose at the falling threshold.

Trim range off centre
   With the trim steps near 26 mV, ss_cold_low picked code 000 at 0.905 V and tt code 010;
   an untrimmed tt die sat 52 mV high. Re-centred with 30 mV steps on the earlier
   comparator, every corner fitted within 15 mV with codes 001 to 110, by 1.3 mV at worst.
   The rebuilt comparator's rising offset is 25 mV lower at the input and spreads a little
   wider over process: at 28 mV steps ss_cold_low and ff_hot_high fell back to codes 000
   and 111. The steps are now 31 mV at tt (trim segments 12 % longer) and code 100 at tt
   sits 11 mV over 0.875 V; every corner and crossing trims within 13.5 mV with codes 001
   to 110 (pg_threshold, ``doc/crossings.rst``). Making the lower string 50 % in the
   n-well cut tt_high's lag but raised ss_cold's; a capacitive divider on the tap fitted
   one code only.

Benches
-------

Brown-out return past the end of the run
   The field-gap run ended 20 us after the carrier's return. With the rebuilt hold, FLAG
   came back 31.3 us after a 10 us cut at ss_cold, so that run had no rise and
   gap_flag_rise no figure. The -12 dBm runs now settle 15 us before the cut, where the
   precharge already lands within a few mV, and look 35 us past the return; the 0 dBm
   runs keep 30 and 20 us for the limiter's gate. A stale operating-point hint on a node
   the new comparator no longer has (GO) stopped the deck with a syntax error; the hints
   now name the new nodes.

Crossing starts timed out under load
   Ten starts from 0 V at the crossings, run at nice 10 beside a sign-off run and a
   clean-clone CI, passed signoff's 20-minute time-out and gave no figure. They were
   rerun at -15 dBm only, at normal priority.

Searches at the corner temperature
   ``reset`` reloads the netlist's ``.temp``, so at ss_cold the TUNE and TRIM searches ran
   at 0 C. The harvest post script's temperature check caught it. The decks now set the
   temperature after every reset.

Precharge from held-rail currents
   A first version took the held rail's current at four levels and precharged to the
   crossing with the load line. 6 us held runs did not let the pump's gates settle, so it
   read 1.16 V at tt where the run settled at 1.43 V, and 0.8 V at -15 dBm. A 25 us first
   pass from 1.2 V replaced it.

Control-language arithmetic on a loop variable
   ``$level-vlast`` is read as a variable named ``level-vlast``, so the precharge came out
   empty. A loop value is first copied into a vector.

Detector and pump operating point
   With the internal ``.ic`` lines gone, the precharged operating point took gmin stepping
   at 1.2 V at ss_cold and at 0.9 V at tt, and dropping any one of the bias, comparator,
   divider or tank cleared it. Node hints for the detector and the pump, as shares of the
   rail, converge at 0.85 to 1.7 V at the three corners.

Operating points that needed gmin stepping
   The precharged operating point at 0.9 V sits at the power-good trip, and the first guess
   of the comparator's latch and of the TUNE bank's switch nodes sent Newton astray at
   several rail values. The precharge pass now starts from 1.0 V (1.4 V at full power), and
   the measured run takes its node hints from the end of the precharge pass.

Trim search with a fast ramp
   Once the flag waited for VREF, a 21 us ramp in the harvest bench ended before the flag
   rose. The harvest bench uses the pg_threshold bench's slow ramp.

Interpolated output garbled the searches
   With ``.options interp`` the harvest deck's TRIM ramps read VOUT at 0.63 V 10 us into a
   ramp that had reached 0.2 V, and VREF at -2.1 V, so no threshold was found. The deck
   now saves the solver's own points and resamples only the measured run with
   ``linearize`` before writing it.

Quiescent read before the inputs settled
   The rectifier inputs returned to v1 through 1 MOhm on about 50 pF, so 40 to 60 us after
   the ramp the bench still read their charging current: 0.63 uA at tt. It averages over
   300 to 400 us.

A dead bias with a live VREF in the comparator bench
   Once the start-up hold released on VREF, the bench's no-bias case, with VREF still
   forced to 0.6 V, read FLAG at 0.98 of VOUT. A dead bias gives no VREF either, so the case
   now sets both to 0 and reads 1e-8.

Trapezoidal integration in the start-up bench
   It left tens of nA of error in the source current for 100 us after the start-up spike,
   and a 1 us ramp at ss_cold read as never started. The bench uses gear.

A step taken before the inputs settled
   The power step came 30 us into the measured run. The rectifier inputs start at the
   operating point's v1 and settle through 0.15 MOhm on 77 pF (11.5 us), so at tt, -12 dBm
   into 1 MOhm, RF_P's period mean still fell by 3.5 mV over the last 5 us before the step
   (0.762 V against 0.746 V at the end of the run), and at ss_cold it sat 17 mV high. The
   step now comes at 45 us, and the post script prints the inner nets' drift before it
   (0.53 mV at tt).

A comparison read as a redirect
   In the control language ``let pins = (p2 > 0.5)`` stops the deck with 'ambiguous output
   redirect'. Comparisons inside ``let`` use ``gt`` and ``lt``.

Searches that no figure needed
   Every whole-circuit bench ran eight 2.5 us TUNE runs at -12 dBm before its own run, and
   a 25 us precharge pass where the store settles within 2 us. With the code predicted from
   one small-signal run and a 10 us pass, the harvest at tt reads the same output (1.4406 V)
   with the precharge 0.008 % off, and 0.47 % at ss_cold. The start from 0 V ran 110 us for
   starts of 6 to 36 us and now runs 70 us at -15 dBm and 40 us at -12 dBm.

A stale hint for the comparator's tail
   Once the swing clamp was in, the precharge pass from 1.2 V took gmin stepping at ss_cold
   (power step, -12 dBm) and at the sf_cold crossing (field gap, 0 dBm), which the post
   scripts fail. The hint for the comparator's TAIL was still 0.3 V, the first
   comparator's level; the rebuilt one sits at 0.15 V there. With 0.15 V both converge
   without stepping to the same point. The bias bench's running state took gmin stepping
   at some crossings too, and converges with 10,000 Newton iterations.

Block benches that started from the transient fallback
   At 0 V every device of the detector is off, and the block benches' operating point was
   singular: ngspice fell back to its transient start, which signoff notes as a node that
   may float. A 10 TOhm shunt from each node (``rshunt``, as the whole-circuit decks
   have) gives a clean operating point; pg_threshold at tt reads the same figures within
   0.03 mV.

Limiter
-------

The limiter's gate behind a step to full power
   Through a step of the source from -12 to 0 dBm into 1 MOhm the tank rang up within a
   few carrier cycles, but the limiter's gate followed VOUT only through the stack, which
   passes little current until VOUT is past the onset. The boost capacitor reached 2.04 V
   at ss_cold (extracted core), against 1.98 V. A 2 pF MIM from VOUT to the gate held it
   to 1.94 V, but it also lifted the gate through a start from 0 V, which then took 13.7 us
   in place of 4.6 us at ss_cold, -12 dBm. The feed-forward is now a band-pass: two 4 pF
   MIM in series from VOUT to the gate, their middle returned to GND through a 100 um
   res_high_po, so a start's slow rise passes little. Through the step the boost capacitor
   now reaches 1.94 V at ss_cold, and a start takes 5.7 us (signoff run).

A stronger stack did not catch the step
   The worst point comes 1.5 carrier cycles after the step's edge, when VOUT has risen
   0.10 V and the gate's mean 0.01 V, so nothing that works through the stack's DC
   current is fast enough. A stack three times as wide on a third of the pull-down read
   2.003 V at ss_cold, lowered the onset to 1.143 V at ff_hot and drew 220 nA at 1.0 V.

The gate driven from the RF swing
   A doubler from each input into the gate held the gate up at any steady full power as
   well, and the clamp drained the store within 1 us of the step. No RF level tells a
   step from steady full power; only VOUT's rate of rise does.

The tank on a field's return
   Settled at 0 dBm into 1 MOhm, the carrier cut for 10 us and back: through the gap the
   output fell under the clamp's onset and G decayed on its 1 MOhm, so when the carrier
   returned onto the charged store the tank rang up within the first microsecond while G
   still sat low (0.36 V over that microsecond at tt, 0.46 V settled). The boost capacitor
   reached 2.108 V at tt and 2.151 V at ss_cold, where the output crested at 1.812 V
   (field_gap, tt and ss_cold). Nothing that follows VOUT acts in time, so a second shunt
   across RF_P and RF_N, XSW, now takes its gate H from the tank's own swing through two
   lvt peak diodes and an 8 MOhm bleed. Tried first: an lvt shunt with standard-threshold
   diodes, whose onset spread by 0.24 V over the corners and loaded ff_hot at -12 dBm; a
   2 MOhm bleed, which cost 7 mV of output at ff_hot, -12 dBm. With the swing clamp in,
   the band-pass's 0.1 MOhm return let X fall after the fast recharge that follows a gap
   and pull G down, and the output crested 0.12 V over its settled level; X now returns
   through 0.4 MOhm.

Model
-----

Figures in this section are from the model's block runs on the extracted core (``limitpump/blocks.py``).

Ideal drive at the rectifier inputs
   We first drove RF_P and RF_N straight from sine sources. At tt that core delivered
   25 uA at the whole circuit's swing (0.516 V) and 1.443 V, where the whole circuit's
   loads take 19 uA, so the model would have read about 60 mV high. Ideal sources short
   the harmonics of the pump's current pulses, which the tank and C_D do not. The core
   is now driven through the board's source, the inductor halves and lp_vbn at the TUNE
   code, and the swing is the fundamental that results (19.7 uA at the same point).

Input level left by the operating point
   Driven through C_D, the inputs' DC level starts 50 mV above v1 and settles through
   the 0.15 MOhm returns in 12 us, far longer than a block run, and the surplus current
   into v1 read as pump current. A servo of the inputs' common mode towards v1, a fixture
   of these runs only, settles it in 0.4 us; a first servo on each input alone sensed the
   carrier and loaded the inputs, so it senses the mean of the two.

One fit over a wide grid
   A single linear fit of each stage's drop over 1.25 to 1.65 V and -13.5 to -10.5 dBm
   missed v1 by up to 30 mV and the output by 3% at tt, because at the top of that range
   the limiter's shunt clips the inputs. The pump and the input admittance are now
   linearised about the point sought, from four core runs 1 dB and 60 mV either side.

Mismatch drawn apart in each run
   A mismatch sample draws its devices in netlist order, so the limiter of a separate
   DC deck had other draws than the limiter beside the core. Every block run of a sample
   now holds one fixture netlist, the core's part first, and takes the limiter's curve
   and the reverse leakage from the same instances that the core runs use.

Reverse leakage from an ambiguous operating point
   With no RF the pump's cross-coupled pairs have more than one DC state: the leakage at
   1.0 V, tt, read 19 to 38 nA in the states that different sweeps and hinted operating
   points found. A DC sweep of the held output from 0.5 V took gmin stepping at its first
   point in ten of thirty mismatch samples. The sweep now runs up from 0 V with the
   harvest decks' rshunt and itl1 options; where its continuation still takes gmin
   stepping (one sample in thirty) a sweep at another step follows, and only a run with
   a clean log is used. The leakage stays under 1% of the load current at -12 dBm.

Sweep points centred on the one before
   In the sweeps each point was first linearised about the output of the point before;
   a 3 dB step often moved the output past the runs' 60 mV bracket, which cost a second
   set of four runs. The centre now comes from the -12 dBm parameters' prediction for the
   point.
