Design failures
===============

Each entry is a failure met while designing lenvern, with its cause and the fix that was made.

Blocks
------

Divider stuck in an illegal loop
   The first self-correcting feedback of the Johnson divider, d0 = !q3 & (q0 | !q1), kept a
   three-state illegal loop (0010, 1001, 0100). An enumeration of all 16 power-up states in the
   divider bench found it. The feedback is now d0 = !q3 & (q1 | !q2), which reaches the legal
   cycle within five clocks from any state.

Detector that never decided late
   A single-ended StrongARM against a shorted-inverter reference (0.71 to 0.77 V) never resolved
   toward the reference side before a late input arrived, so it read early over ±80 ps. The
   reference-side pair was barely on. The detector now takes a full-swing pseudo-differential
   input from an inverter and an inverter/pass-gate phase splitter.

Detector pass gate wired backwards
   The phase splitter's pass gate had gate and drain swapped. It still gave a plausible offset of
   +18 ps, and was found only when a later variant showed no decision flip at all.

Detector offset
   The StrongARM samples about 28 ps after its clock, so with the splitter alone the offset was
   +18 ps, and a minimum buffer pair overshot past −48 ps. One input inverter (1.68/3.36 µm) with
   the splitter's polarity swapped gives −0.6, +0.6 and −1.9 ps at tt, ss and ff.

Receiver edge sensitivity
   A plain two-inverter receiver moved 0.24 to 0.27 ps per ps of input edge because of the first
   stage's lag. A fanout-of-one first stage with equal widths (a low trip point) brings the rising
   edge to 0.12 ps/ps at tt and 0.16 at ss. The 0.1 ps/ps aim of the plan is still missed.

Slow divider output
   clk_logic came 150 ps after the reference edge with a minimum TSPC output stage. Flop 0's last
   two stages are three times wider and the output driver is 3/7.5 µm, giving 100 ps at tt.

clk_driver not tracking the DQS driver
   An exact 1/20 copy was 17 ps slower than the DQS driver at tt, because narrow devices and
   their junction perimeter do not scale. Its first two stages were upsized (1/14 and 1/16),
   which left it 9 ps behind at tt and 19 ps behind at ss on the rising pad edge in the loop,
   where finebuf's slow edge drives both. The first CI run of the closed loop then froze at
   −43.4 ps at ss, past the ±40 ps limit: the replica's copy of clk_driver made the feedback
   late, and the lock froze one fine step early on top of that. A stage-by-stage bench with
   finebuf's edge found the lag in the first stage's pull-down, a 0.7 µm nfet that is weak and
   weaker when hot. At 0.9 µm the rising-edge skew is −4, +4 and +5 ps at tt, ss and ff.

Fine cell mismatch at twice the coarse width (attempt 1 on fine_monotonic and fine_dnl)
   The first fine cell was built at four times the coarse width and drew 1.6 mW, so the loop's
   cell and the monitor copy together took 3.3 mW of the 6 mW budget, and the first closed loop
   drew 8.2 mW. The plan's eight times would cost twice that again. At twice the coarse width it
   draws 0.82 mW, but the fixed-seed mismatch run gives fine steps from −0.6 to 2.6 times the
   mean, with DNL of 0.65 to 1.6 steps and non-monotonic codes in two of three samples. Matching
   and power pull the width in opposite directions. The cell stayed at twice the width until the
   monitor copy was gated.

Crossing gates dominated the fine step spread (attempt 2 on fine_monotonic and fine_dnl)
   A group-by-group mismatch run of the first cell (kit threshold mismatch applied to one device
   group at a time, fixed seeds 1 and 2, tt, 36 steps) gave a step spread of 0.585 step for the
   whole cell, 0.350 from the 34 stage gates, 0.427 from the 13 crossing gates at k = 0.8, and
   nothing measurable from the enables, which are static while a code holds, or from the loads.
   The crossings carried 53% of the variance. Each k = 0.8 crossing drove a k = 2 input, so it was
   slower and matched worse than a stage gate. Attempt 2 made the crossings as wide as the stages
   at twice the coarse width. Its nominal runs held the Δt ratios (tt 10.37 ps, 0.204 and 0.500 in
   the analysis deck; ss 13.58 ps, 0.198 and 0.499; ff 7.80 ps, 0.202 and 0.497). Its 20-sample
   run was not made, and width scaling puts its spread near 0.34 step, an estimate.

Stage-width crossings into chain A overloaded chain B
   A full NAND2 crossing on every b node gave Δt1 of 0.223, 0.205 and 0.236 t_d at tt, ss and ff,
   and with every other B load removed still 0.193, 0.173 and 0.209, because a gate load rises at
   ff and falls at ss against a junction load. The crossings into A now have stage-width nfets,
   through which the timed edge falls, and quarter-width pfets, with the rest of chain B's load
   on its bn nodes. A gate load on chain A to flatten Δt1 over corners cut Δt1 to 0.136 and Δt2
   to 0.428 and was dropped.

Wide fine cell faster than the coarse stage
   At 4.7 times the coarse width the fine t_d was 98.3 ps against the coarse 105.2 ps, so one
   coarse step was 10.57 fine steps, because the stage's fixed drain perimeter does not scale with
   width. Every node of the cell now carries a w = 2 µm drain load and the B and C loads are 8%
   larger, which gives 10.03, 10.18 and 9.71 fine steps a coarse step at tt, ss and ff.

Duty cycle moved by the narrow crossing pfets
   The quarter-width pfets of the crossings into A delay the edge the loop does not time by 111,
   153 and 80 ps at tt, ss and ff, which would have left the low time near 39% of a period at ss.
   The cell's first input gate is skewed (nfets 1.5, pfets 0.65 times the coarse gate, the same
   input load as a k = 1 NAND2) to delay the timed edge as much. The top-code duty cycle is 49.0,
   47.4 and 49.6% at tt, ss and ff.

Fine cell at 4.5 times the coarse width (attempt 3 on fine_monotonic and fine_dnl)
   Attempt 2's cell at 4.5 times the coarse width, with the drain loads and the skewed input
   gate, draws 1.93 mW at 800 MHz tt (fine bench). The loop's power row, averaged over a monitor
   cycle, comes to 5.42 mW at tt (loop bench). In the fixed-seed 20-sample run at tt every sample
   is monotonic, so fine_monotonic is met, and the DNL ranges from 0.23 to 0.804 steps with one
   sample 0.004 step over the 0.8 limit; the step spread is 0.226 step. fine_dnl stays unmet.
   With the bench's codes stepped in one transient the same samples give 0.22 to 0.8002 (CI
   run), still 0.0002 over in sample 6.

Fine DNL against width and power (analysis after attempt 3)
   The step spread falls as the square root of the width once the crossings are as wide as the
   stages: 0.585 step at twice the coarse width with k = 0.8 crossings, about 0.34 estimated at
   twice the width with wide crossings, and 0.21 to 0.23 at 4.5 to 4.7 times. The cell costs
   about 0.43 mW for each unit of coarse width, and it counts 1.25 times in the power row, since
   the monitor copy runs a quarter of the time. With a margin of 0.4 mW the widest cell is 4.68
   times the coarse width, which would bring the spread only to about 0.222 step, within the
   scatter of this seed set. The worst step of the failing sample is 0.75 step of random error
   plus 0.05 of systematic error: at nominal the inner steps alternate by −0.07 and +0.05 step,
   because Δt2/Δt1 is 2.47 across them against the fit's 2.52. Balancing Δt2/Δt1 by about 1%
   would bring the systematic part near 0.02 and the worst sample near 0.76 step. That is the
   next lever, with the start-up map of the fine codes beyond it. Both are outside this plan.

Replica power
   The replica's receiver and rxbuf copies carried a full copy of rxbuf's 300 fF load, and each
   of the two replicas drew 1.16 mW. The copies are now quarter size with quarter loads, which
   gives the same delay for 0.64 mW.

Copy rail off the line rail with the coarse code
   With two followers, the coarse line shared vdd_line with the loop's fine cell, so the loop's
   follower carried 1.31 mA at coarse code 4 and 24 µA more for each code above it, while the
   copy's follower carried the copy's fine cell alone. Sized for equal density at code 4, vdd_copy
   sat 2.6, 6.0, 10.0 and 14.5 mV above vdd_line at codes 7, 11, 16 and 22 (a DC deck of the two
   followers on current loads taken from the power bench at tt, schematic, 2026-12-22), against
   the plan's 1 mV. The lock code moves with the corner and the rate, so no width holds it. The
   coarse line now has a follower of its own (vdd_coarse), and vdd_line and vdd_copy carry the
   same blocks from the same followers, so they match at any coarse code.

Copy follower's charge taken from the shared gate
   When mon_en rises the copy's follower goes from its bleeder's 12 µA to about 1.2 mA, and its
   channel charge, about 0.2 pC, comes from the filtered gate node. On one 1 mm follower with a
   10 pF filter the gate dipped 17.6 mV and the rail was still 4.8 mV off its final level 50 ns
   after a 1.17 mA current step, recovering with the filter's 0.8 µs (linereg's follower alone on
   a current step, tt, schematic, 2026-12-22). On a shared gate the dip would reach vdd_line and
   the pad. The copy's follower now has its own filter with 250 pF: on the same step vdd_copy
   was 0.76 to 0.80 mV below vdd_line from 20 to 100 ns after it and 0.18 mV at 1.2 µs, and
   vdd_line did not move.

Lines stopped at ss, −40 °C on the rail
   At ss, 1.71 V, −40 °C the fine cell on vdd_line (1.39 to 1.43 V there) stops passing the
   800 MHz clock, and the linereg, coarse and fine benches all fail at that crossing. The input
   buffer XI1 is skewed by its weak pfet (0.82 µm driving XI2's k = 4.5 input) to delay the timed
   edge as much as the crossings into chain A delay the other, so the output keeps its duty
   cycle. On the rail that skew grows from 148 ps at tt to about 300 ps at ss −40 °C, the pulse
   of the other sign in chains C and B is left about 410 ps wide, and each loaded gate whose
   leading edge is a pfet rise takes 90 to 120 ps off it while the next gives back 30 to 55; the
   swing goes incomplete and the pulse dies before chain A (scratch decks of the cell on linereg
   at fixed codes, 2026-12-22, schematic, outside signoff). The cell passes at 533 MHz there
   (fout high 47 to 48%), and passed at 800 MHz at full supply. With XI1 at kn 1.225, kp 0.85
   and the crossings' pfets at kp 2.25 (twice), the same decks gave fout high 48 to 52% at codes
   0 to 17 at ss −40 °C and 48 to 50% at tt and ss 125 °C, but Δt1 rose by 0.011 t_d at tt, so the
   change must come with a lighter chain B load (the XDBN gates near k = 1.37, not yet run). It
   is not in the cell yet; the fine bench, the tables and the loops must be rerun with it, and
   the corner is listed as pending until then.

Slow rail recovery after a code change
   A code change garbles one wave, so the lines draw less charge for a period. With 48 pF on
   vdd_line and 17 pF on three coarse followers, vdd_line moved up to 8 mV and took 5 to 9 ns to
   come within 0.5 mV, and vdd_coarse, at a few stages' current, 11 to 25 ns (linereg bench at
   tt, ss, ff and ff 1.71 V 125 °C, 2026-12-22). The loop's first decision after a step then
   judged an edge on a moving rail, and the model's agreement at tt fell to 63%. The output
   capacitors are now 16 and 5.6 pF, the coarse rail has one follower at about the line's
   density and a 25 µA bleeder, and the fine rails' bleeders are 8 µA: vdd_line settles in 3.75
   to 6.25 ns after a fine step and vdd_coarse in 6.25 to 13.75 ns after a coarse step, and the
   agreement at tt is 10.1% (loop bench, 2026-12-22). That still misses the plan's one period,
   and is listed, and ss still fails the agreement after a carry (below, under the model).

Coarse follower at the edge of saturation
   With three coarse followers of 100 µm, the follower carried 0.09 mA at ff's lock code and sat
   36 mV into saturation at ff, 1.71 V, 125 °C, against 50 (linereg bench, 2026-12-22). One
   follower at the line's density sits 60 mV in.

Coarse rail level follows the lock code (attempt 1 on the coarse step)
   vdd_coarse is set by its follower's current density. The coarse line draws 54, 127 and
   87 µA at the ss, tt and ff lock codes (coarse 1, 6 and 3), plus 14 to 15 µA for each code
   above, against the fine rail's 1 mA on 1200 µm of follower, so vdd_coarse sits +9.2, −29.9
   and −13.4 mV from vdd_line and moves 10.6, 5.3 and 5.6 mV a code (linereg bench,
   ``signoff sim``, 2026-12-23, schematic). A coarse stage is then 1.044, 1.014 and 0.978 to
   0.996 of the fine cell's chain-A stage, and a coarse step, which also slows every stage in use
   through the rail's drop, is 1.152, 1.035 and 1.042 of it at tt, ss and ff (scratch decks of
   the core on linereg at fixed codes). A wider coarse follower (two of 60 µm) brought the stage
   ratio to 1.027, 1.000 and 0.966 to 0.980 but cut the move a code by only 3 to 5%, since the
   lock codes ask for different widths, and the linereg bench's operating point then failed at
   ff and ff_rc_high, so it was withdrawn. No width, bleeder or gate level holds both within
   the 50 µA bias. The fix in view is a coarse line whose current does not move with the code.

Coarse line at a constant current (attempt 2 on the coarse step)
   A dummy line of 16 stages on vdd_coarse, whose stage j enters from sel_j, keeps 17 stages
   toggling at codes 0 to 16, and five native followers of 88 µm (the model has no bin above
   100 µm) carry it at the line rail's density with an 8 µA bleeder. vdd_coarse then sat −1.9
   and −3.6 mV from vdd_line at tt and ff and moved 0.01 mV a code (linereg bench,
   ``signoff sim``, 2026-12-23, schematic), and a coarse step came to 1.001, 0.999 and 0.960 of
   the fine cell's A stage at tt, ss and ff (scratch decks of the core at fixed codes). It was not
   adopted. With the present chains a fine step is 0.113 of the A stage (Δt1 and Δt2 at 0.217 and
   0.546 of it), so a coarse step of one A stage would be about 8.9 fine steps, further from ten
   than the 10.28, 9.53 and 9.53 of today; the dummy must come with chains centred on 0.2 and 0.5
   that hold over corners. It also costs about 0.45 mW at tt, the linereg bench's operating point
   failed at ss with the wider follower (singular matrix at a follower gate; the cause was not
   found), and the coarse stage is still 2.5% faster than the A stage at ff at equal rails.

Fine cell mend at slow and cold, first attempt
   To mend the cell at ss, 1.71 V, −40 °C (above) the crossings into chain A got pfets at two
   thirds of the stage width, chain B lost its gate loads on the bn nodes and kept drain loads,
   chain C's loads were rescaled, c0's drain loads went, and the input gate's skew was eased
   (kn 1.1, kp 0.933). At fixed codes the cell then passed 800 MHz at ss −40 °C (fout high
   46.7% at code 12) and tt was centred (Δt1 0.2000 and Δt2 0.5004 of its own stage, steps
   alternating by 0.003 step). It was not adopted. A gate load on the b nodes weighs about 11%
   less at ss than at tt, so the wide pfets tilt Δt1 across corners, 0.185 at ss and 0.208 at
   ff, and the nominal DNL rose to 0.52 and 0.38 step there; the fixed-seed 20-sample run at tt
   gave 0.195 to 0.845 (attempt 4 on fine_dnl, 20 of 20 monotonic). The crossing benches still
   failed at ss −40 °C for three other causes: the fine cell's enable decoder glitched on a code
   change (enb1 low for 0.73 ns from code 2 to 9, with three output edges lost; doubled gates
   only shortened it to 0.58 ns), the linereg bench's line stopped while the monitor copy ran,
   and the coarse line alone left only 26% high time at its top code on a 1.30 V vdd_coarse
   (``make crossings`` and scratch decks, 2026-12-23, schematic). The enable decode must be
   glitch-free, the untimed edge restored without a gate load on chain B that tilts with the
   corner, and the coarse top code passed on its rail at ss −40 °C.

Fine cell mend at slow and cold, second attempt
   The crossings into chain A keep their stage-width nfet stack for the timed edge, and their
   restoring pfet is now as wide as a stage's but takes its gate from a shadow of b: the gate on
   each bn node, formerly a pure load, became a live NAND2 whose output has b's timing and leads
   it by 4 to 8 ps, so chain B carries only the nfet's gate. The input gate lost its skew, and
   each enable now comes from the one select before its stage, so no enable of the path falls on
   a code change (a scratch deck at ss, −40 °C on an ideal 1.40 V rail lost at most one fb edge
   a change, against three before). At fixed codes the cell passes 800 MHz at ss, 1.71 V, −40 °C
   (fine step 23.37 ps on the rails of the time; fine bench, ``signoff sim``, 2026-12-23,
   schematic), and its fixed part at ss fell from 802 to 694 ps. The crossing benches at
   ss, −40 °C still fail, now outside the cell. The coarse bench loses the fb edges around the
   fine code change at the top code, where fb is low for only 0.40 ns of 1.25 ns: the entry gates
   take ``in`` at vdd's swing onto a 1.37 V rail, so the nfet side switches early and the weak
   pfet side late, and the coarse output is left 38.9% high at the top code (scratch deck). The
   fine bench's coarse-step window does not settle there (3221.68, 3222.30 and 3220.26 ps) while
   vdd_coarse recovers from the carry, and in the linereg bench the coarse output at lock code 1
   is a runt, 24% high with a 1.0 V peak, so both fine cells stop. The next step is the entry
   gates' switching point on the low rail and the coarse output's load at that corner.

Coarse step centred with the dummy line (attempt 3 on the coarse step)
   The dummy line of attempt 2 is in the coarse block, entered through one buffer from the
   coarse input so that rxbuf sees one gate more (the replica's rxbuf copy carries it too), on
   five native followers of 93.5 µm with an 8 µA bleeder. vdd_coarse sits +1.2, +3.2 and
   +2.8 mV from vdd_line at the tt, ss and ff lock codes and moves 0.002 to 0.007 mV a code, and
   settles within 0.5 mV in 1.25 to 3.75 ns after a coarse step (linereg bench, ``signoff
   sim``, 2026-12-23, schematic). With the mended cell's chains centred on it, one coarse step is
   9.85, 9.97 and 9.88 fine steps at the lock codes (fine bench, same day), against 11.07, 10.10
   and 10.45 for the same cell on the previous coarse rail. The dummy costs about 0.44 mW at tt.

Linereg bench's static point at ss
   With the clock stopped for the static point, the divider's dynamic nodes float. At ss gmin
   and source stepping failed with a singular matrix, and ngspice's fallback from rest dropped
   the held rails, so the bench stopped (``signoff sim`` at ss, 2026-12-23). It had passed by a
   small margin before the dummy line. The static point now puts 1 GΩ from every node to ground,
   about 1.5 nA a node, and removes it afterwards.

Coarse output at slow and cold (third attempt on the crossing)
   At ss, 1.71 V, −40 °C the coarse line's own pfets are the weak side. Each stage still holds
   the duty cycle, since every edge crosses one stack and one pull-up, but two gates outside
   the pairs did not. The entry gates take the reference at vdd's swing onto a 1.37 V rail, so
   their stack switches 62 ps after rb and their single pfet 156 ps after it, which stretched
   the line's low phase by 94 ps. The last stage drove cout's 10 fF wire and two cell inputs
   with one 1.26 µm pfet, whose rise took 550 ps there. On a scratch deck of the line at that
   corner (ideal 1.37 V rail, the core's cout load, 2026-12-23, outside signoff) cout was high
   for 309 ps of 1250. The coarse and fine benches had also left out cout's wire. The entry
   gates now have twice the pfet width and the last stage's second gate is at k = 3; the same
   deck gives cout high for 629 ps at ss −40 °C, 634 at tt, 647 at ss 125 °C and 641 at ff
   −40 °C, and the timed edge is 2 to 20 ps slower at the sign-off corners. The benches carry
   the wire, and the replica's rxbuf copy and the model's table decks carry the wider entries,
   which load rxbuf with about 70 fF more, about 0.2 mW at tt by C·V²·f.
   At the crossing the coarse bench then passes 800 MHz at the top code with 43.5% high,
   lock_low is 141 MHz, the fine cover 1.81 steps and the linereg bench runs through
   (``signoff sim bench/crossings.toml`` at ss −40 °C, 2026-12-23, schematic). The fine step
   there is 25.79 ps, over the 25 ps row: vdd_line sits at 1.384 V, 320 mV under vdd, because
   the native follower's Vgs grows at cold, and t_d is 247.9 ps. Twenty followers instead of
   twelve would lift the rail by about 20 mV there (a follower alone at 0.88 mA, same day),
   which is not enough for the extracted line; the rail's drop over temperature is the open
   cause. The search's start delay there is 4.09 ns, past three periods, so that corner locks
   at four.

Fine DNL with the shadow-driven crossings (attempt 5 on fine_dnl)
   The mended cell's fixed-seed 20-sample run at tt gives 20 of 20 monotonic, DNL of 0.232 to
   0.873 steps (two samples over 0.8) and a step spread of 0.298 step (``make fine-bench MC=1``,
   2026-12-23, schematic, on the previous coarse rail, which moves the coarse step only). At
   nominal the inner steps alternate by less than 0.01 step at tt, so the worst step is mismatch.
   Which of the new devices (the live shadow gates and the wider restore pfets) raised the spread
   from 0.277 to 0.298 step was not measured.

Replica's clk_driver copy halved device for device
   To halve the replica's 100 fF copy of clk_driver, every device was halved and the load
   made 51 fF. On a scratch deck with the old and new replica side by side on one finebuf-driven
   line (``signoff sim`` at tt, 2026-12-24, schematic, outside the project), the new one's pad
   followed the line 8.8 ps later on the rising edge and 7.2 ps on the falling edge. The 0.45 µm
   input nfet and the 2.25 µm output fingers are weaker per micron than the driver's, and the
   receiver copy's input, which does not scale, hangs on half the load. The copy now keeps its
   first two stages whole, with stage 3's other half as a gate load on s2, keeps the output's
   finger widths (one nfet finger of two, two pfet fingers of four) and has a 48 fF load. With
   stage 3 at exactly half (1.6/3.5 µm) the ss rising delay was 2.2 ps long, so it is 1.7/3.7 µm.
   A quarter-size output stage was also tried, and left out: its delay was 3.6 ps long at ss and
   its falling delay 4.1 ps long at ff.

Loop power at tt over the plan's 5.0 mW
   With the monitor's smallest gap at seven windows, the replica's copies scaled down and the
   coarse dummy's entries halved, the power bench gives 5.06 mW averaged over a monitor cycle
   at tt (``make power``, 2026-12-24, schematic), 0.06 mW over the plan. The dummy's stages
   cannot shrink: over codes 0 to 16 each code must take as much current off the dummy as it
   adds to the main line, or vdd_coarse moves 5 to 11 mV a code again. A quarter-size
   output stage in the replica's driver copy missed the delay by up to 4.1 ps (above). The
   monitor's detector, still clocked while the copy is off, draws 48 µW, and the copy's idle
   input gate 31 µW; these are the next places to look.

Power row counted without the logic
   The loop bench runs the logic in d_cosim behind bridges, so its 5.21 mW at tt holds no flop
   or clock net, and the power row was called met on it. The mapped logic's 204 flops and clock
   net draw about 1 mW (design review finding 32, estimate), so the IP draws about 6.2 mW
   against 6. The row is now stated as missed with the logic (``flow_power``); clock gating of
   the registers idle in lock and the flow's power figure are still to come.

Lost high time at the line's rail edge, and the duty mend
   finebuf, 2/4 µm on vdd_line, drove the DQS driver, clk_driver and replica inputs, which run
   from vdd and switch near vdd/2, while the line reached only its rail; the high time was lost
   in finebuf and again in the drivers' first gates. The closed loops in CI had DQS high for
   45.3, 47.9 and 46.3% at tt, ss and ff, and 32.9% at ss, 1.71 V, −40 °C. finebuf now ends in a
   DCVS shifter from the rail to vdd and three inverters on vdd (commit 3e8394e), which gave
   53.4, 57.1 and 52.8% at tt, ss and ff, 54.2% at ss, 1.71 V, −40 °C and 54.1% at ff, 1.71 V,
   125 °C. Three causes were left. The receiver's trip point sat below mid-rail on purpose, so ck
   was high for 51.9 to 54.1%. finebuf's last inverter, at fanout 7, lost up to 3.1 points at
   −40 °C, where the pfets weaken against the nfets, and the inverter before it, at fanout 2.5,
   returned little. The shifter's qb rose slower than it fell. The receiver's threshold pfet is
   now 2.5 times its nfet, which puts the trip at mid-rail; the shifter's pfets are 1.2 µm, and
   the last two inverters have about one fanout and one pfet ratio. The duty bench (``make
   duty``, 2026-12-24, fixed lock codes, schematic) gives DQS high for 50.7, 51.2
   and 51.5% at tt, ss and ff, 48.4% at ss, 1.71 V, −40 °C and 51.3% at ff, 1.71 V, 125 °C, and
   clk_wr 51.1, 51.3, 51.7, 48.9 and 52.5%. The core's power at tt is 5.292 mW, against 5.125
   before the shifter and 5.253 with it; the receiver takes 0.016 mW of the rise. The receiver's
   rising delay at a 100 ps edge grew from 54.6 to 58.4 ps at tt and from 65.9 to 72.5 ps at ss,
   and its sensitivity to the input edge went from 0.121 to 0.141 ps/ps on the rising edge at tt
   and from 0.161 to 0.184 at ss, against 0.1 in the plan, and from 0.28 to 0.20 on the falling
   edge (rx bench, ``signoff sim`` at tt and ss, same day). At the fixed codes ref_in to dqs_pad
   moved by +27, +60 and +14 ps at tt, ss and ff, +59 ps at ss, −40 °C and +25 ps at ff, 125 °C,
   mostly finebuf's longer delay, which lies inside the loop; the loop takes it up in its code,
   up to three fine steps at ss. The replica tracks: ck's rising delay from ref_in plus line to
   dqs_pad less line to fb moved by −1.5 to +0.2 ps over the five corners. The lock codes,
   presets and model tables were not re-centred for it.

Logic
-----

Monitor evaluation too slow for 100 MHz
   The first monitor took each reading through an adder of the last decision, then 5W − 2N, an
   absolute value and a shifter straight into the state logic, which left −11.3 ns of slack in a
   rough synthesis check at the slow library and a 10 ns clock. The monitor now keeps a signed
   count of late minus early decisions, waits one cycle for the last decision, compares the count
   with ±4W for lol, registers the tap base and its range check in that cycle, and folds the tie
   rule into the count's start value, so the verdict is its sign bit (+2.04 ns in the same check).

Calibration tie at L
   At W = 2, with L 0.1 step from the balance, one early decision of two at L counted as late, so
   the copy walked down a code and the reading came out a step low. A tie now takes the loop's
   side: early at L and below, late above.

Icarus conditional of strings
   In Icarus 13 a ``?:`` between two strings returns an empty string. The testbench assigns the
   string in each branch.

Monitor correction by whole codes
   The calibration finds G − L in whole codes, but the copy's path differs from the loop's by a
   fraction of a step as well (0.26, 0.24 and 0.37 step at tt, ss and ff in the model's tables).
   When the loop's balance lies within that fraction of a code, G − L is off by one and the
   readings are off by up to one step less the fraction, plus the half step of tap quantisation.
   The logic bench's balance sweep (``make logic-sweep``) read 1.10 steps off with the balance
   0.9 step above L at tt. Decisions in transient are noiseless, so the fraction cannot be
   measured with whole codes. This is not fixed and is listed as ``monitor_correction``.

Icarus system functions on expressions
   In Icarus 13, ``$isunknown({a, b})`` returned 1 on known values and ``$countones(x ^ y)``
   miscounted. The simulator mishandles expression arguments to these functions. The bench
   assigns the expression to a variable first and calls the function on the variable.

Top-code failure masked by the early-run rule
   The first top-code case still passed with the top-code rule removed, because its decisions at
   the top were early and the early-run rule raised ``fail`` first. An extra case with every
   decision late now checks that ``fail`` comes two cycles after the top code is reached.

Register writes lost after reset
   Writes issued right after ``rst_n`` rises were lost while the reset synchroniser was still
   releasing the logic. The loop harness pulses reset before the first logic edge and makes its
   single write in cycle 2, after the synchroniser has released the logic.

U U D D limit cycle at ff
   With the loop deck at a 5 ps step, the ff loop never locked: from code 10 it stepped up to 11
   and on to 12, then down to 11 and on to 10, and repeated that U U D D cycle for 37 logic
   cycles without three alternating decisions. The detector keeps its last decision for skews
   inside its resolution window (its table sweeps turn 1.7 ps apart in the two directions at ff),
   and code 11 lay inside it, so it read early when reached from below and late from above. This
   is the limit cycle of design review finding 1, here from the detector's hysteresis rather than
   from loop delay. The lock indicator now also freezes on four decisions U U D D or D D U U, at
   the middle code where the fourth falls, which is the code inside the window. The model's
   detector, which drew a random bit inside the window, now keeps its last decision as the
   transistors do.

300 MHz inside the line's range at ff
   The specification's logic case, 300 MHz with the fast corner's tables, expects the search to
   fail because the period exceeds the line's range. On the rails the ff line is about 50%
   slower: the shortest loop delay is 2.15 ns and codes 1 to 25 span 2.75 ns, so a delay of one
   300 MHz period (3.33 ns) lies in range at coarse 10. From the shortest delay the search runs
   10 early decisions, under the early-run limit of 14, turns, and locks at one period (logic
   bench on the ff tables of the rails, 2026-12-22). No early-run limit separates it from
   533 MHz, whose early half-period is 8 codes, by more than a code.

   The early run that ends at the first turn starts wherever the shortest delay falls, so it
   measures nothing. The search now keeps stepping after its first turn to count the late run
   that follows, a whole half period, and raises fail when it passes ten codes; otherwise it
   backs off to the last early code before the turn, as before. At 300 MHz on the ff line that
   run is about 13 codes, and at 533 MHz at most about 8 (9 on a line 15% faster than ff), so
   the limit sits two codes from each. A run cut short by the top code is taken as short
   enough, which leaves a slow reference undetected only when its first turn lies within ten
   codes of the top; at 300 MHz on the ff line the turn is at code 9. The measurement adds
   about five logic cycles to a search at 800 MHz. The logic bench's 300 MHz and 180 MHz ff
   cases now fail as the specification asks, and the unit bench fails every loop delay from
   1.9 to 2.6 ns at 3.33 ns on its abstract line (logic bench and unit bench, 2026-12-22).
   The unit bench's searches now run on a periodic target, since a reference without a period
   has an endless late half period and fails.

Drift past the top on the rails
   The logic bench's case that ramps the drift past the top of the range placed its start six
   steps early by taking a coarse step as ten fine steps. On the rails' tt tables a coarse step
   near the top codes is 10.8 to 11.1 fine steps, so from coarse 6 to 25 the start was about 19
   steps off, and the loop locked at coarse 25 fine 6 with the pad 584 ps off instead of
   walking to the top. The case now takes both delays from the tables, and restarts from
   coarse 25 fine 15 as it should (logic bench, 2026-12-22).

Search start past three periods at ss
   The search started at coarse 0, fine 9, 3525 ps of loop delay at ss in the committed tables,
   225 ps under three periods. A line about 9% slower once extracted would start past three
   periods, turn at four and judge edges that entered the line as the selects switched. The
   search now runs at fine 3 (3407 ps in the tables). That still leaves less than the plan's
   margin for extraction, so the fine counter acts on the second decision after every change,
   every third logic cycle, and a decision judges a code in force for a whole cycle even at four
   periods. With the ss tables scaled by 1.2 the loop locks at 4.00 periods in 248 reference
   cycles (logic bench, 2026-12-23). The dropped decision after a carry is now the rule for
   every change. A loop run is 534 ns against 394.

Fine counter started at the lowest code
   Starting the fine counter at the search's own fine code (3) after the turn needs up to eleven
   steps up at three cycles each, and the unit bench's worst locks came to 60, 65 and 67 logic
   cycles at periods of 12, 15 and 18 t_d, against its 64. The counter starts at the middle of
   its range, as before: 48, 52 and 55 cycles (unit bench, 2026-12-23).

Model
-----

Table decks at a 25 ps step
   In the short table decks a 25 ps step gave ±2 ps of edge noise and stages 1.2 ps slow, and
   tables measured at that step put the model 13 ps off the transistor loop. The decks went to a
   10 ps step, 0.2 ps a stage from a 5 ps one, and then to 5 ps with the loop deck (below, under
   Benches).

Coarse deck from the top code to code 0
   Switching the coarse table deck from the top code to code 0 merged edges still in the line.
   The deck runs code 0 first.

Fine code changes inside a run
   A newly selected crossing sees a gated stage at its active level, so the first edge after a
   code change is garbled, and measuring the second edge at two periods a code lost edges at ss.
   The deck holds each code three periods.

Detector hysteresis
   The detector's two sweep directions turn 1.4 ps apart at tt. The model's resolution window is
   the band where both decisions are seen: 0.6, 3.8 and 1.7 ps at tt, ss and ff with the decks
   at a 5 ps step. Inside it the model first drew a random bit; it now keeps its last decision,
   which is what the sweeps show.

Model one code off the transistors after the phase step
   Attempt 1: with 10 ps tables against the 25 ps loop deck, the model put the pad 4.5, 5.8 and
   2.4 ps later than the transistors at tt, ss and ff at the same codes, and at ff it judged the
   code next to the balance the other way and froze one code low (34.5% of the 34 ps step).
   Attempt 2: both decks at 5 ps, the detector's hold in the model and the U U D D lock rule.
   The model now follows the transistors to their lock code at tt (6.9%) and ff (5.9%), but its
   pad still comes out 3.4 ps (tt) and 6.0 ps (ss) late, and at ss that is enough to read code 7
   late where the transistors read it early, so it freezes one code low (38.6%).
   Attempt 3: the core deck's stand-in for the fine cell's output stage was k = 2 against the
   cell's 4.5 with drain loads, which slowed finebuf's input edge; at the cell's width finebuf
   came 5.0, 6.6 and 3.2 ps faster at tt, ss and ff. The model also takes its fixed delays from
   the assembled core at the lock code at a 2.5 ps step. Its pad then follows the 2.5 ps loop
   within 0.4 ps at every code visited, and at ff it follows that loop's decisions to the same
   lock (1.4%). At tt and ss it still reads the code next to the balance the other way, likely
   because after a code change the transistor detector reads the wrong way for 5 to 7 clock edges (above), so
   the closed loop's decision in the cycle after a change is not that of the same core held at
   the code, and the model's detector has no such memory.
   Against the CI's 5 ps loop the model gives 63.1%, 65.4% and 60.3% at tt, ss and ff, since
   the phase step is now three codes and one code of difference is a third of it.
   Attempt 4: the cause of the figure was the size of the step, not the model. In a bang-bang
   loop the code next to the balance reads within about a picosecond of the detector's turn, so
   one run can step down there while the other turns, and they stand two codes apart for a cycle
   and freeze one code apart. The loop bench now presets twelve fine steps above lock, through a
   carry, and its deck and the model's assembled-core deck run without device bypass. The model
   then takes the transistors' decision in every cycle but those two at tt and ff, and gives
   15.6, 0.3 and 15.4% at tt, ss and ff (loop bench, ``signoff sim``, 2026-12-22, schematic).
   The row is met.

A circuit fault that moved no row
   The first circuit fault drew the delay stage's nfets at 0.15 µm instead of 0.18 µm, meant to
   shorten the coarse range so that 533 MHz no longer locked at ff. The model still locked at ff
   in 177 and 217 cycles, because the minimum loop delay at ff (1.43 ns) is below the 533 MHz
   period and the loop locks at one period. The fault is now a slip in the divider's capture
   decode (qb1 for qb3), which fails both lock rows at every corner.

Capture slip caught no longer
   With the U U D D lock rule the divider's capture slip (decisions one cycle old) only turns
   the dither into that cycle, and the loop locks at its middle code in 193, 201 and 321 cycles
   at tt, ss and ff (model, CI run of the commit that added detector_latch), inside the lock
   rows. The fault stays in as a listed miss.

Capture slip caught again
   With the fine counter acting every third logic cycle, the divider's capture slip (each
   decision one cycle old) no longer settles into a dither that the U U D D rule freezes: the
   model's lock at 800 MHz takes 537, 353 and 353 reference cycles at tt, ss and ff (553, 369
   and 497 at 533 MHz), and tt misses the 512-cycle row, so the fault is caught (fault pass of
   the CI run of 2026-12-23). Its pending row is removed.

Detector fault read as a bench error
   The next circuit fault crossed the StrongARM's input arms. Its table sweeps turned once the
   wrong way, the model bench stopped on them, and signoff counts a bench error as no value, so
   the fault was not caught. The bench now measures the detector's sense (1, or -1 when both
   sweeps turn the other way) and the model's detector applies it. Under the fault the model
   then locks half a period off, with the pad 567 ps late at 800 MHz at tt, in 185 cycles (model,
   same CI run): the
   crossed detector takes the falling edge of fb for its balance. Only the loop bench's phase
   error row sees that, and a fault reruns its row at every corner, which the loop bench's run
   time does not allow in CI. The fault stays in as a listed miss.

A detector that never turns
   The next circuit fault takes the gate of the SR latch's pull-down on hold from outp instead
   of outm, so the latch is never set and the detector reads late at every skew of the table
   sweeps at tt, ss and ff (decks on a patched copy, lines on vdd). The model bench stopped on those sweeps
   ("0 turns"), a bench error again. A detector whose two sweeps give one decision throughout
   is now recorded as stuck (sense 0, with that decision), and the model's detector gives it at
   every skew. Under the fault the model's search then runs to the top code and raises fail,
   and both lock rows read the run's limit of 2048 cycles at tt, ss and ff (model, CI run of
   the commit that added the fault).
   A sweep that turns the wrong number of times, or two sweeps stuck on opposite decisions,
   still stop the bench.

Model tables loaded once only
   The model's blocks counted the entries they took, so a second table file stopped the model.
   Each block now marks the entries it has, and a later file overwrites them.

Model agreement at ss after a carry on the rails
   With the present linereg the loop bench met the model's agreement at tt (10.1%) and ff
   (1.7%) but not at ss (30.5%, 2026-12-22, schematic). Coming down from its preset the ss loop
   carried from coarse 2 fine 3 to coarse 1 fine 12, and its first decision there read early,
   where the model read late; it then froze at coarse 1 fine 13 with +28.6 ps, two to three codes
   above the model's 1, 10 to 11. The decision judges the sixth edge after the selects switch,
   7.5 ns on, while vdd_coarse, at a few stages' current and 79 µA with its bleeder, takes
   13.75 ns at ss to come within 0.5 mV of its new level after a coarse step (linereg bench):
   the shorter line draws less, its rail is still high, and the line runs fast.

   The loop bench's waves of that run show the pad edge 74 ps early two periods after the carry,
   then 40, 14, 4.5 and 0.9 ps early a period apart, and the edge that the decision judges was
   14 ps early against a settled error of 8.6 ps late. A plain fine step left 9.6 ps at that
   edge. Getting within 0.5 mV in one period would take about 0.5 mA of bias on vdd_coarse,
   ten times the plan's budget, so the rail was left as it is and the logic drops the
   decision that follows a carry and acts one cycle later, on a decision that judges the new
   code 16 ns after it switched. A carry costs one logic cycle. The rail's settling stays
   listed against the plan's one period. With it the ss loop judges coarse 1 fine 12 late, as
   the model does, and both freeze at coarse 1 fine 11 with −13.1 ps; the agreement is 10.1,
   5.9 and 1.8% at tt, ss and ff, with the runs' codes apart in no cycle (``signoff sim`` of
   the loop bench at each corner, 2026-12-22, schematic, presets twelve steps above the lock).
   Those runs waited two cycles after a carry; acting after one saves 10 ns of each loop run in
   CI.

Faults lost with the rails
   In the CI run of the commit that put the lines on the rails, the detector_latch fault stopped
   the model bench with an error (its detector deck found both sweeps starting on decision 1)
   where it had given a lock_time figure that failed, so signoff counts it as not caught; the
   rail changes to the detector deck made a stuck detector an error again (compare "Detector
   fault read as a bench error"). The monitor_offset_sign fault can catch nothing while
   logic_failures already fails without it.

   With the lines on the rails the patched latch reads early from the start of both sweeps
   (its power-up state), turns late once, at +3.9 ps going up and at +4.4 ps coming down, and
   never reads early again (detector deck at tt on a patched copy, 2026-12-22). A detector that
   follows the skew turns one way going up and the other way coming down, so two sweeps that
   both turn once and the same way are now read as a stuck detector at the decision they end
   on. With that table the model's search runs to the top code and raises fail at 800 MHz, and
   the lock row reads the run's limit (model on the committed tt tables with the patched
   detector's figures). The logic bench passes again (below), so monitor_offset_sign has a
   row to move; on a patched copy it gives 9 failures.

Coarse table on a rail that moves with the code
   vdd_coarse falls about 120 mV from coarse code 0 to 12 with three followers, since the line's
   current grows with the code, so the top-code run's stage taps misstated the lower codes by up
   to about 9%. The core deck now reads the codes up to one above the lock code from a run at that
   code, and the codes above it from the top code.

Fine table read too soon after a code change
   On vdd_line a code change kicked the rail by about 10 mV, and read two periods after each
   change the fine steps came out 0.6 to 31 ps. The deck now reads seven periods after a change,
   with a 12-period lead-in and 11 periods a code.

Detector deck's rail creeping
   The detector deck's finebufs alone loaded vdd_line, so the rail crept up by about 1 ps of
   delay a period and the period sweep never turned. Kit resistors now draw the fine cell's
   current in the core and detector decks.

Code 0 read while the dummy line filled
   The model's core deck starts from its operating point at code 0. With the coarse line's
   dummy, 16 idle stages fill over the first two periods while vdd_coarse recovers, and code 0's
   falling delay read 341.6 and 352.0 ps on reference edges 2 and 3 at tt (``make tables``,
   2026-12-23). Code 0 now holds for five edges and is read on edges 4 and 5.

Benches
-------

Fine bench's edge pairing after a coarse step back
   At ff, 1.71 V, 125 °C the fine bench stopped in its window after the coarse step back
   (``make crossings``, 2026-12-23): the step moved that window's edges 157 ps ahead of the
   delay of the window before, and an edge garbled by the next fine switch, which left the cell
   after that switch, came 569 ps after the expected time, so two edges lay within half a
   period of it. The script now sets aside such an edge when one other edge near the expected
   time left the cell before the switch, as it already did for edges timed after the switch;
   two edges that left before the switch still stop the bench.

Loop deck at a 25 ps step
   The loop deck ran at 50 steps a period. Three 60 ns runs of the ff deck from the same preset,
   differing only in the step, put the pad's phase at the preset code at 19.6, 18.5 and 15.4 ps
   for 25, 10 and 5 ps steps, for 13.0, 12.5 and 13.5 minutes of CPU: the busy loop's steps are
   set by the truncation error, so a smaller cap costs little. The model's 10 ps table decks put
   the pad 2 to 6 ps later than the 25 ps loop at the same codes, and in the short core deck a
   10 ps step left the coarse taps up to 8 ps late against a 2.5 ps one (0.7 ps at a 5 ps step,
   code 11). The loop deck and the table decks now run at 5 ps. Device bypass, measured on the
   same 40 ns deck side by side, takes 15% off the loop's CPU time and moves the pad's phase by
   0.1 ps, so the loop deck used it until it was found to move the detector's decisions
   (below, Device bypass in the loop deck).

Loop deck at a 5 ps step
   The loop bench run at a 2.5 ps step (``signoff sim``, 2026-12-21) locked at the same codes at
   tt and ss with phase errors of −0.15 and +0.30 ps (+1.08 and +0.76 at 5 ps), and at ff at
   11, 12 after three alternating decisions with −9.8 ps (11, 11 after U U D D with −16.0 ps at
   5 ps), but took 48 to 51 minutes of CPU a corner against 15 to 19, 3.4 times as much. A deck
   of the assembled core at fixed codes, run outside signoff (so without its ngspice settings),
   moved the pad by 1.3 ps from a 5 ps to a 2.5 ps step and by 0.16 ps from 2.5 to 1 ps;
   neither a tighter truncation tolerance (trtol = 1) nor Gear integration closed the 5 ps
   gap. The 2.5 ps loop does not fit CI, so the loop deck stays at 5 ps and its figures carry
   about 1.5 ps of step error; the model's assembled-core deck runs at 2.5 ps.

Device bypass in the loop deck
   Device bypass skips a device's evaluation while its terminal voltages barely move, which is
   the state of a sense amplifier resolving a skew of a picosecond. In a fixed-code deck of the
   whole core at ss, run outside the project on 2026-12-21, it kept the detector reading early for periods 4 to 9 after a fine step from 8 to 7, against
   periods 2 and 3 without it, and it moved the pad and the skew 0.6 to 0.9 ps earlier. The ss
   loop captured one of those early decisions and froze at code 8, 1.27 codes above the balance,
   with +0.8 ps. Without bypass it freezes at code 7, the late code of the balance's pair, with
   −13.9 ps (loop bench, ``signoff sim``, 2026-12-22, schematic). The loop deck and the model's
   assembled-core deck now run without bypass, for about 15% more CPU time. The coarse bench
   keeps it, since its figures are delays that it moved by 0.1 ps at most.

CI over its time with the twelve-step loop
   The twelve-step preset doubles the loop's simulated time to 369 ns, and without device
   bypass each nanosecond costs about 15% more. With eight benches sharing the machine the loop
   runs took 37.1 to 40.0 minutes, and the clean-clone CI run took 54.1 minutes against 45 (CI
   run of 2026-12-22). Three things lay behind it. Under ngspice's default Newton tolerances
   about one time point in ten of the loop run ran out of iterations and was retried at a
   shorter step. Signoff starts its benches in the order of the specification's rows, so the ff
   loop, the ninth job, waited 3.8 minutes for a free slot. And the model's table decks, three
   at a time in every loop and model bench, shared the cores with the loop transients. Fixed
   with looser tolerances in the loop deck (reltol 2e-3, vntol 0.1 mV, abstol 0.1 nA, chgtol
   1 pC), which moved the loop's phase error by 0.15 ps at most, with nine signoff jobs on
   eight cores, and with the table decks at nice 10 and the loop bench's one at a time. The
   next clean-clone CI run took 40.8 minutes, 29.9 of them for the specification's benches and
   10.5 for the faults (CI run of 2026-12-22, ``doc/verification.rst``).

CI over its time after the carry fix
   Dropping the decision after a carry and the new presets put every loop run at 404 ns, and
   the clean-clone CI run took 49.9 minutes (35.6 for the specification, 13.5 for the faults).
   Each loop bench measured the model's tables beside its transient, 12 CPU minutes a corner
   that duplicated the model bench's tables to the last printed digit, and the coarse and fine
   benches, with the fine bench's 20 samples, ran beside the loops at their priority. The loop
   bench now replays the model on the committed tables, which ``make test`` checks against the
   model bench's; the line benches' decks run at nice 10; and the logic acts one cycle after a
   carry rather than two (394 ns a loop). The runs after each step took 47.0 and 46.0 minutes,
   the last with 29.9 for the specification and 15.3 for the faults, so the time is still one
   minute over and listed (CI runs of 2026-12-22).

CI over its time on a slower machine
   The clean-clone CI run of the commit that corrected the README's power row took 49.7
   minutes and 357 CPU minutes, against 36.2 and 39.2 minutes for the two runs before it; only
   documents had changed, and each bench took 1.1 to 1.7 times its CPU minutes in the first.
   At the earlier machine's speed CI has 6 to 9 minutes in hand, which a machine a third slower
   uses up. Not mended yet: shorter loop runs and a cheaper fault bench are in view (``ci_time``,
   ``ci_cpu``).

Last logic cycle cut by the earlier stop
   With the loop run stopping 13 periods after mon_en rises, the last logged cycle had no
   reference edge 7 in the run, and the model's agreement stopped on "no phase error for cycle
   19" at every corner. The agreement now compares only the cycles whose reference edge and pad
   edge lie inside the transistor run.

Decks run outside signoff
   A fixed-code deck run by hand without signoff's ngspice settings (its .spiceinit) put the pad
   edges about 4 ps off the same deck run with them. Only differences between such runs at
   different steps are quoted here; every other figure comes from runs through signoff.

Coarse bench on a much faster line
   With the delay stage's NAND2 drawn at 0.15 µm (t_d 0.80 times at ff), tried as a circuit
   fault, the coarse bench stopped at ff on its first window ("target edge before its reference
   edge"), since its windows assume the line's own delays. Signoff counts that as no value, so
   the slip could not serve as a fault. Not changed.

Loop frozen more than a step from the balance
   The ss loop froze at fine code 8, 1.27 codes above the balance of the breakdown bench. A step
   of the code from 8 to 7 swallows one fb edge, and the detector then reads early for 5 clock
   edges (7 with device bypass) before it reads late at the same skews; the loop captured a
   decision from that run. Balance plus one fine step is therefore not a safe bound on the frozen
   error. Fixed with device bypass off in the loop deck (Device bypass in the loop deck, below):
   the same step then reads early only at ck edges 2 and 3, and the decision that moves the code
   judges edge 6 (switching bench, 2026-12-22, schematic).

History in the fine cell during a code sweep
   The line benches now step every code in one transient. The fine cell's idle crossings into A,
   its B0 dummy and the coarse line's idle entry gates have floating stack nodes that creep for
   tens of nanoseconds, so a sweep in code order carried 0.1 to 0.4 ps of the previous codes,
   which put the DNL, the cover and the coarse step in fine steps 0.03 step off the per-code
   runs. The fine bench steps the codes in groups of the same crossing into B, most B stages
   first, which keeps each delay within 0.25 ps of a run from its operating point.

First edge after a fine code switch
   The edge that enters the fine cell just after its selects switch is lost or 0.5 to 1.6 ps
   off, and an edge still in A6 at the next switch read 0.5 ps early. The bench measures the
   next edge, switches 400 ps after a source edge, and checks that the measured edge left the
   cell before the next switch (0.37 ns of margin at ss).

Coarse code switches in one transient
   With one period a code the coarse delays read 1.9 ps fast at ss, because the falling edge
   before the measured one had entered one stage away, and a switch while rb was high made a runt
   pulse. The coarse bench holds each code two periods, switches while rb is low, and takes the
   power over the last two of five periods, since it reads up to 7% high for two periods after a
   switch.

Loop preset too close to the balance at ff
   The loop bench's presets were placed from quick open-loop decks that loaded the kit's plain
   process corner, without the low and high resistor and capacitor corners that sign-off applies.
   At ff the capacitors are low, and the closed loop balanced between fine codes 9 and 10 instead
   of near 6, so the ff run started only two fine steps from its lock code. The ff preset is now
   fine code 15, and presets are placed from the sign-off run's own lock codes.

Vectors lost with their plot
   In an ngspice control block a vector made after a run belongs to that run's plot, and
   ``destroy all`` removes it, so the breakdown bench's first period sweep stopped. Every vector
   is now made before the first run.

Detector decisions overlapping near the turn
   With the lighter replica load the breakdown's period sweep saw an early decision at +0.9 ps of
   skew and a late one at +0.1 ps, from the detector's hysteresis and about 1 ps of ripple on ck
   from the divider. The offset is now taken midway between the two and the spread is reported.

Lock codes of another fine cell
   The 4.5 times cell moved the lock by five fine codes at tt and ss, outside the breakdown
   bench's search window of two codes around the last lock code, so the bench's lock codes now
   follow the loop runs with the present cell.

Loop presets placed for the previous fine cell
   The 4.5 times cell moved the loop's balance five fine steps down at tt and ss and nine at ff,
   so the first runs on it started one step (tt, ss) or nine steps (ff, 78 minutes of wall
   time) from their lock codes. The presets now come from these runs' lock codes.

Monitor enable written one cycle late
   The monitor raises mon_en at the edge after it sees its enable while locked, so the harness's
   write one cycle after lock put mon_en three cycles after lock and past the run's window. The
   write now goes out in the first locked cycle.

Hidden logic output delay
   d_cosim's outputs default to 1 ns of delay, which every loop run had without saying so. The
   deck now sets it explicitly, and the model's select delay includes it.

Comparisons in ngspice control blocks
   In a ``.control`` block, ``>`` and ``<`` are redirections, so ``let bit = dec > vh`` silently
   wrote a file. The benches use ``gt`` and ``lt``.

Coincident source breakpoints
   Two sliding pulse sources with coincident breakpoints stopped a bench with "timestep too
   small". One source's edges are shifted by 1 ps.

Double clock edges through the bridge
   The first behavioural loop counted two logic cycles per divider period. The ``adc_bridge``
   that feeds ``clk_logic`` to Icarus had a band between its two thresholds, so a rising input
   went 0, X, 1, and Verilog counts both steps as rising edges. The bridge now has one threshold
   at vdd/2.

First edge after a switch on the rail
   On the rails the fine bench's timing of the first edge after each code switch read codes one
   or two steps wrong and made the cell look non-monotonic at tt, because vdd_line moves about
   9 mV when a switch swallows a wave. The bench now times the last three edges before the next
   switch and extrapolates them to the settled delay, checked against a run holding four codes
   for 25 ns each (within 0.5 ps).

Ripple run without a lead-in
   The first supply ripple run started its ripple at the rails' operating point and read
   36.2 ps pp at tt, with the pad still 20 ps off its later course 11 ns in. The run now finds the
   loaded rail levels first and runs 32 periods without ripple: 11.74 ps pp.

Loop deck waited for ever after a run without lock
   A ``resume`` after a run that reached tstop starts the transient again from time zero, where
   d_cosim finds its VVP simulation already run and ngspice waits on its input, so a loop that
   never locked hung until the bench's time limit. Each ``resume`` now follows only a stop that
   its own condition made, ngspice runs with no input, and a run without lock prints
   ``locked = 0`` with its last codes and figures. A stand-in test of the deck's own control block
   ran past 60 s with the old block and ends within a second with the new one.

CI's fault part bound by the model's table decks
   Each circuit fault reruns the model bench at tt, ss and ff. A model run was the core deck
   followed by the 233-period fine sweep, 4.2 to 4.8 minutes alone, with the assembled core at
   a 2.5 ps step costing as much CPU beside it, and the ff runs wait for the tt and ss ones,
   so the faults took 13.5 to 15.3 minutes of CI. The fine sweep now runs as two decks side by
   side (codes 0 to 9 and 9 to 18, the second holding code 9 in its lead-in), the assembled core
   at the 5 ps step of the other decks, and the detector deck beside the core deck: 2.7 to 2.9
   minutes alone. The fixed delays moved by up to +0.51 ps and fine codes 10 to 18 by up to
   0.26 ps, and the loop's agreement on the same waves went from 10.08, 5.93 and 1.77% to 10.53,
   6.08 and 2.14% (``signoff sim``, 2026-12-23, schematic).

Replica on the coarse bench's output
   The coarse bench gained the replica behind finebuf so that the search's start delay is
   measured to the detector. At ff gmin stepping then failed and settled on a mid-rail solution,
   fb at 0.79 V, and the top code's run started with false output edges. The input buffer's and
   fb's states are now given to the operating point (coarse bench, 2026-12-23).

Model and transistors at different pairs after a freeze on D D U U
   The first CI-form loop at ss on the re-centred codes (``signoff sim``, 2026-12-24, schematic)
   printed model_error_pct = 100: the transistors froze on three alternating decisions at 2, 4
   after a turn at 2, 3, and the model froze on D D U U at 2, 4 after the same turn, code 2, 4
   lying 1.3 ps inside the model detector's window. The bench took the pair from the sign of the
   last decision, which named 2, 4 and 2, 5 for the model, a code it had not visited since its
   turn. The pair is now the frozen code and the code the loop came to it from; the same runs
   then agree within 2.2% on the same pair. The phase error of a freeze on D D U U or U U D D is
   judged at the middle code and both neighbours, the codes the loop turned at.

No carry near the balance at the re-centred codes
   The duty mend lengthened finebuf by 60 ps at ss, and the lock codes moved from 7, 8, 2, 10
   and 3, 11 to 7, 5, 2, 4 and 3, 9 at tt, ss and ff. A carry up lands at fine 6 and a carry down
   at fine 12, so a loop whose pair lies at fine 3 to 5 meets that pair from either side before
   it carries. The first tt run from 6, 13 locked at 6, 14 and 6, 15 after one move and passed no
   carry. The tt and ss runs are now steps of three codes from above, and only ff passes a carry
   near lock (``carry_near_lock``).

Replica tracking at ss after the receiver's mid-rail trip
   With the receiver's trip point at mid-rail its rising delay moves 0.18 ps per ps of input edge
   at ss, against 0.16 before. The replica's receiver copy sees the edge of its clk_driver copy,
   slower at ss than the reference's 100 ps edge, so at ss the detector balances with the pad
   about 28 ps early, against about 17 ps before the duty mend. The ss loop reads −37.3 and
   −20.4 ps at its pair (loop bench, 2026-12-24, schematic), inside the 40 ps row and past the
   plan's 37 (``phase_budget_ss``). A receiver with less edge sensitivity, or a replica source
   edge that follows the reference's, is the fix in view.

Loop harness's monitor in a run from reset
   The first loop from reset at ss, 1.71 V, −40 °C (``signoff sim``, 2026-12-24) stopped with a
   bench error after 17.7 CPU minutes: the monitor enable comes out of reset set, so mon_en rose
   one logic cycle after lock and the window with the copy off was missing. The harness now
   writes a start word that turns the monitor off in a run from reset, as the preset write does,
   and an Icarus test covers both kinds of start.

Unsettled pad edges after a carry
   At ss after a carry, and at ss, −40 °C after a fine step, the pad was still 7 to 8 ps off at
   reference edge 7 of the cycle in which the selects switched, so skipping six edges let
   unsettled edges into the pair's phase error and the model comparison (agreement 14.7% at ss).
   The pair's figure now skips the first ten edges of each stay at a code, and the comparison
   keeps only cycles whose codes were in force the cycle before (7.3% on the same run).

Linereg bench's operating point at ff with the level shifter
   Once finebuf held its DCVS shifter, gmin and source stepping failed at ff and the
   pseudo-transient start ran past 17 CPU minutes (``signoff sim``, 2026-12-24). The shifter's
   latch nodes in the loop's and the copy's finebuf now get start levels that match the line's
   input at each start; ff runs through in 6.4 CPU minutes and tt gives its earlier figures
   within 0.1 mV.
