Design failures
===============

Each note gives what failed, its cause and the fix. Figures are from the schematic unless a note says otherwise.

Bias
----

Core current 3.4 times too high
   The rppd squares of the beta-multiplier resistor were miscounted (four pieces of 2 x 45 um make 23.6 kOhm, not 47 kOhm). Four pieces of 2 x 120 um (about 63 kOhm) give 0.499 uA an output at tt.

No start-up at ss_cold
   The first start-up detector compared a PMOS copy of the core current with half an NMOS copy on an undriven node. In the stopped core at -40 C the PMOS leakage won, the node rose to 0.51 V, the kick was switched off and the core stayed at zero. A weak always-on pull-up now holds the kick node high until an NMOS copy of the core current pulls it down.

Kick device conducting in normal operation
   A single 0.15/40 um pull-up (140 nA) held the kick node at 0.65 V at ss_cold while the core ran. Two in series (60 nA) and a wider pull-down give three times margin, and the node sits at 15 to 26 mV at every corner.

Start-up window missed at ss_cold and ff_hot
   The settle figure compared the final current with the typical design value, but the beta multiplier's current follows T/R, so it carries 0.66 (ss_cold) to 1.63 (ff_hot) times that value by design and no value was printed at those corners. The figure now compares the final current with a second copy of the bias in the same deck, which starts from running gate voltages written in the deck with its kick node held low. That reference must lie within 0.5 to 2 times the design value and the final current within 5% of it. The row is met at every corner (``signoff sim startup``, schematic, worst 7.08 us at ss_cold), and the dead start-up fault fails it at ss_cold.

Gate presets ignored under uic
   The reference copy's ``.ic`` gate presets had no effect in a ``uic`` run (the gate read 0.042 V at t = 0 against 0.24 V). With its kick held low the copy then fell to the dead state at ss_cold (10 pA). The start-up bench now starts from an operating point without ``uic``, with the main supply at 0 V at that point, so the main copy still starts from its zero state.

Bias collapse at a mode step
   The fast fingers of each output were switched by their gates, parked at vdd when off. When ``fast`` stepped from 0 to vdd after the bias had settled, the 72 parked gates shared their charge with pgate (0.70 to 0.96 V at tt in the review's trial). The output current fell to 11 nA at tt, 157 nA at ff_hot and 32 fA at ss_cold and settled after 6.15 us at tt, 6.51 us at ss_cold and 5.60 us at ff_hot (``signoff sim signoff/roctan.toml startup``, schematic, row bias_mode_step). The fingers now stay on pgate and are switched in their drain path by one PMOS per output, driven from the existing inverter.

Step charge of the drain-switched fingers
   With the drain switches alone the bias still overshot to 3.25 uA at tt when fast mode came on and dipped to 0.31 uA when it went off, because the switched fingers' channels change between triode (drain at vdd) and saturation and pull pgate. That took 4.0 us at tt and 4.4 us at ss_cold against the 5 us row. A 40/10 um PMOS capacitor on pgate, with its source and drain driven by a buffered copy of the pin, takes that charge back. The worst step now settles in 0.87 us at ss_cold.

Channel amplifier
-----------------

Mirror ratios 47% off
   A 2 um finger carries about 30% less current a micron than an 8 um one in this kit. Every mirror now repeats the reference finger with ``ng``.

PMOS cascode in triode in fast mode
   A single strongly inverted bias diode doubles its overdrive at four times the current, and Ro rose to 822 Ohm. A stacked bias leg with its outer device in triode tracks the mode.

Possible zero-current bias state
   The reference cascode was fed from a node that itself depended on it. The cascode leg now copies a PMOS stack fed from an NMOS-only leg.

Output common mode 52 mV off
   Long NMOS devices change current by about 6% for 0.2 V of drain voltage, which used up the CMFB range. A cascoded PMOS reference, sinks held near the reference diode's drain voltage and a re-centred copy ratio bring it within 18 mV at every corner.

CMFB copies in triode
   Copies with gm/gds of about 4 loaded the folding node and cut A1. They were widened.

Common-mode loop gain of 1.4 at ss_cold fast
   The CMFB pair's gate-source voltage pushed its tail into triode, and the loop showed a false 116 degree margin. A 2/2 um pair in moderate inversion restored the loop gain, with a 0.58 copy ratio for 70 degrees or more.

Only 141 of 200 mV swing in low-power mode
   The 3.5 uA class-A sink could not carry the 5 uA peak drawn by the load, Rf and the sense resistors. The sense resistors are now 500 kOhm rhigh with a 75 fF bypass and the second stage carries 8 Iu, at the cost of 4.4 uA (low-power) an amplifier over the plan's budget.

Closed-loop output resistance at ff_hot
   The output PMOS source-gate voltage was about 0.32 V at ff_hot in low-power mode, so the PMOS cascode of the folding branch sat in triode and Ro read 486 to 504 Ohm. The drivers are now 4/1 um at a lower gm/ID, which gives about 0.44 V there. Ro reads at most 123 Ohm at every corner in both modes (``signoff sim ota``, schematic).

Output resistance at slow, hot and low supply
   At ss, 1.14 V and 125 C in fast mode the closed-loop output resistance read 673 Ohm against 250 Ohm (``signoff sim ota`` on a scratch configuration with that crossing corner, schematic). The PMOS driver needed 0.70 V of source-gate voltage there, which left the first stage's NMOS cascode 37 mV of drain-source voltage against a 0.21 V saturation voltage, because the sinks at 2 Iu needed 0.37 V. Widening the driver alone could not close it: a 6 um driver gave 267 Ohm, and an 8 um one 156 Ohm but left the PMOS cascode little room at ff_hot in low-power mode (211 to 234 Ohm). The sinks now carry 1 Iu each at a quarter of their old density (8/16 um), the cascodes carry 1 Iu at their old density, the pair takes the freed 2 Iu (8 Iu tail), and the driver is 5/1 um. The sink node sits 54 mV over its saturation voltage and the NMOS cascode 27 mV over its own at the crossing corner. Ro reads 48.9 Ohm there in fast mode and 125 Ohm in low-power mode, and at most 114 Ohm at the three corners (``signoff sim ota``, schematic).

Common-mode margin read from vcm
   The CMFB sense resistors ended on the amplifier's own outputs, so no break at the outputs could open the common-mode loop, and the bench read the margin from the response of the sense node to ``vcm``. The sense resistors now end on ``senp`` and ``senn``, which the top joins to the outputs. The loop bench breaks outside both the gain network and the sense and drives that break in phase. The first cut read 66.3 degrees this way.

Amplifier offset 0.88 mV
   Over 30 samples the folding sources (90 um2 at gm/ID near 16) and the sinks (3 Iu, 48 um2) added most of the offset. The sinks now carry 2 Iu at twice the density of the other mirrors, from a reference of their own, with 256 um2. The tops have 360 um2, the pair 1500 um2 and a 6 Iu tail, and the CMFB copies 27 um2. The offset reads 0.261 mV sigma in low-power mode and 0.226 mV in fast mode (``signoff sim ota``, 30 samples at tt, schematic).

Common-mode margin of 46 degrees with larger CMFB copies
   At 56 um2 each, the CMFB copies put a pole at their shared gate near the common-mode crossover. They were cut to 27 um2, and the Miller capacitors were raised to 1.2 pF.

NMOS cascode in triode in fast mode
   Sinks at four times the mirror density needed 0.36 to 0.47 V in fast mode, and the cascode bias stack, scaled with them, lifted the sink node to 0.6 V. The cascodes were left with 0.06 V and the output common mode moved by -42 mV. The sinks now run at twice the density, with the stack at 2.5 times the sink density.

Slow start from power-up
   With 706 um2 top sources and 500 um2 sinks, each reference fed with 1 Iu, the amplifier took 10 us (fast) and 20 us (low-power) to settle from a zero state. The top gates ride up with vdd and only the reference current pulls them down. The references now take 2 Iu, with 360 um2 tops and 256 um2 sinks, and the amplifier settles within 5 us (fast) and 10 us (low-power).

Noise over budget in fast mode
   The largest noise at a comparator input, estimated from ``.noise`` over 10 Hz to 100 MHz, was 0.559 mV rms at ff_hot in fast mode against 0.5 mV, worst at the sign comparators (``signoff sim noise``, schematic). The density there was flat at about 375 nV/rtHz up to the closed-loop bandwidth of 1.35 MHz. The top sources gave 31% of the noise power, the input pair 20%, the input resistors 20% and the sinks 5%. Moving 2 Iu from the sinks to the pair alone gave 0.547 mV, because the larger pair transconductance also raised the bandwidth to 1.68 MHz. With the Miller capacitors raised from 1.2 to 1.6 pF the bandwidth is 1.15 MHz at ff_hot and 1.54 MHz at ss_cold in fast mode, and the noise reads 0.484 mV. The differential margin rose to 69.3 degrees and the common-mode one to 75.9 degrees (``signoff sim loop``, worst of the three corners). The amplifier offset reads 0.244 mV sigma in low-power mode and 0.224 mV in fast mode (``signoff sim ota``, 30 samples at tt).

Comparator
----------

Large built-in offset with a plain mirror output stage
   The mirror diode sat at 0.26 V while the output device sat at the inverter threshold, which gave -5.6 mV of offset in low-power mode. A preamplifier with real gain now divides the mirror offset.

Negative delay reading
   A soft output-stage transfer curve put the out = vdd/2 point 2 mV from balance, so the delay read -21 ns. Fixed by the same gain.

Hysteresis spread over corners too wide
   A 40/4 um pair in moderate inversion in fast mode gave h from 1.98 to 5.04 mV. An 80/2 um pair in deeper weak inversion cut the spread to about 1.8 times.

rppd sense resistors stalled ngspice
   With rppd resistors sensing the load common mode, ngspice stopped with "timestep too small" where their current crosses zero during a fast edge. Triode NMOS sense devices replaced them.

Schmitt edge stalled the time step
   The ``hys`` input drove minimum-length steering switches directly, and 5 of 20 mismatch samples stopped at the edge. The switch gates now come through two long-channel inverters.

Low-power current over budget
   Weak-inversion mirrors at 4 um copied 13 to 30% high. At 8 um and a 3 Iu tail the cell draws 3.88 uA at tt.

Input capacitance of 1.4 pF at the trip point
   The 80/2 um pair drove high-impedance loads, so its gate-drain capacitance was multiplied by the preamplifier's gain and each tap saw about 1.4 pF. The taps lagged 128 to 307 ns at the 100 kHz slew on the extracted core (``signoff sim signoff/core.toml core_lag``, tt, fast mode), a spread of 1.15 LSB. The pair's drains are now held by NMOS cascodes. Their gate comes from a narrow diode that carries the ``icas`` unit from the bias down into the tail, so the gate follows the tail at every corner and input common mode and the pair keeps 75 to 120 mV across it. The unit used to burn 0.44 uA in the hysteresis diode, so the cascode costs no current. Driven differentially at its trip point, an input now presents 0.40 pF in low-power mode and 0.57 to 0.59 pF in fast mode (ac analysis at 1 MHz, tt, ss_cold and ff_hot, schematic).

Input capacitance and offset cannot both meet their targets
   The plan set 0.25 pF an input and an offset sigma of 0.6 mV from a pair of about 85 um2 a device. In this kit an NMOS pair in weak inversion at the comparator's currents shows an offset sigma of about 7.3 mV um over the square root of one device's area (0.73 mV at 100 um2, 0.55 mV at 180 um2, 60 mismatch samples at tt in fast mode, schematic), not the 3.9 mV um of one threshold alone, and presents 2.2 fF/um2 in low-power mode and 3.2 fF/um2 in fast mode at its trip point, mostly gate-to-bulk capacitance that no cascode removes. A pair that meets 0.6 mV therefore presents at least 0.5 pF in fast mode, and one of 0.25 pF gives about 1 mV. The offset feeds DNL at every rate, so the pair is 90/2 um a side and meets the offset row (0.50 mV over the row's 30 samples, schematic). The taps' lag spread is left to the core's own row.

Hysteresis sink too narrow
   Taking the hysteresis current from the bias diode with a 0.5/8 um sink gave 1.78 mV at ss_cold in low-power mode and 4.74 mV at ff_hot in fast mode, because the narrow device's current moves with the corner. A 1.5/32 um sink gives 2.5 to 3.3 mV over every corner and mode on the schematic and 2.29 mV at ss_cold in low-power mode drawn.

Offset read across two comparators
   The comparator bench took its offset from the held copies with ``hys`` low and high, which are two instances with their own mismatch, so the figure read about 0.7 times the offset of one comparator. It now takes the midpoint of the Schmitt copy's two slow trips.

Fold
----

Time step stalled at the bias input
   Fed from an ideal current source in the side deck, the ``ibias`` node of the fold stalled the time step at the end of each hold. A MIM decoupling capacitor made it worse (its 55 mOhm series resistance adds a femtosecond pole). The side deck now gives the bias feed the 100 MOhm output resistance of a mirror, and the sign-off options add ``abstol=1e-13 chgtol=1e-16``.

End resistance spread at ss_cold
   Two fold gates in series read 0.276 kOhm at -150 mV and 1.588 kOhm at +150 mV at ss_cold, a spread of 1.31 kOhm against the 0.6 kOhm that the end-segment correction allows. Above mid-rail the NMOS is nearly off there, so the 20/0.13 um PMOS carries the current at a source-gate voltage of about 0.72 V. A single 60 um PMOS finger made it worse (3.77 kOhm at +150 mV), because the kit's model reads so wide a finger as off. The PMOS is now four 20 um fingers. The spread reads 0.30 kOhm at ss_cold, 0.14 kOhm at tt and 0.15 kOhm at ff_hot, and one gate at most 0.29 kOhm (``signoff sim fold``, schematic). The string tap error stays at most 0.0093 LSB (``signoff sim ladder``).

Held bits at mid-rail in the ladder bench
   After the fold gates were widened, the ladder bench read tap errors of 0.9 to 6.4 LSB at tt. Its DC sweep had found an operating point with the lockout latches' outputs near mid-rail (0.29 V on the s gate driver), so both the straight and the swapped fold gates conducted and the strings saw the mean of S and C. The DC solution of the latch loop is not unique, and the earlier fold happened to land on the right one. The bench now drives the held bits with DC sources, and the row reads 0.0042 to 0.0165 LSB (``signoff sim ladder``, schematic).

Sign lockout trapped after a mode step (open)
   On the old bias at ss_cold, with the sensor at rest at -2 degrees (S about -10 mV), a step of the mode pin from fast to low-power collapsed the bias for a few us, and 58 us later the held sign bit still toggled every 0.3 us. The lockout's ramp sat at 0.36 of the supply, the long inverter's threshold, so each hold was about zero, and each fold switch kicked the amplifier outputs by about 80 mV across zero and flipped the sign comparator again. The ramp has no reset. A hold lasts from wherever the ramp stands when the held bit changes to the threshold, and a held bit that changes again before the ramp has swung to its rail gets a shorter hold. Once the flips come faster than a swing, the equal charge and discharge currents keep the ramp dithering at the threshold.

   On the new bias the standstill deck's operating point fails in fast mode at ss_cold (gmin and source stepping), and its transient fallback had not finished after 2.5 minutes. The check therefore starts under ``uic`` after a 1 us supply ramp, settles in fast mode, steps the pin to low-power at 25 us and runs to 85 us, with the sensor creep moved past the record (scratch copy of the deck that ``signoff sim signoff/roctan.toml standstill --corner ss_cold --at fast=1`` writes, run with ``ngspice -b``, drawn cells extracted). With the lockout unchanged the run had not finished after 30 CPU minutes and was stopped, so it gives no answer yet.

   The same run with a bypass of the starved sources while the latch is open (an inverter on ``open`` and two 0.5/0.5 um switches across ``xmps`` and ``xmns``, meant to put the ramp at its rail before every hold) ended in 12 CPU minutes. There the bias no longer collapses (``ifold`` goes from 0.326 V to 0.274 V). The step alone flips the sign comparator at 25.3 us with S still at -0.9 mV, and the fold kick takes S to -55 mV. That first hold runs its full 11 us, but when the latch opens at 36.1 us the comparator already reads the other way, so the latch closes again within a gate delay and the next hold starts with the ramp at 0.38 V, at the threshold. Two short holds (0.8 us and 0.2 us) follow before the held bit settles at 37.2 us, and it stays put to 85 us. The bypass cannot act when the latch closes again at once, which is the case above, so it was not kept. A hold that starts from the rail whatever the ramp's level, from a short reset pulse at each change of the held bit or a Schmitt reader whose hysteresis sets a least hold, is the next step, and the fold rows and this check must then be run again.

   The trap does not need a mode step. A start from zero under ``uic`` at ss_cold after a 1 us supply ramp, with the sensor at rest at -2 degrees and its creep moved past the record, ended 60 us later with the same state in both modes on the new bias: the sign lockout's ramp at 0.415 V (low-power) and 0.429 V (fast) with its latch closed, and S at +35 and +20 mV at the amplifier outputs against -10.5 mV at rest (scratch decks from the run folder of ``signoff sim signoff/roctan.toml standstill --corner ss_cold``, drawn cells extracted, 41 and 58 minutes on one thread). The standstill row does not see it, because that deck starts from the operating point at rest. The rotate and linearity turns start at 2.8 degrees and have kept every code in order at ss_cold. A converter powered up near a sign edge at ss_cold could therefore chatter on its sign bit.

   Each lockout now clamps its ramp while its latch is open. A transmission gate (0.3/0.13 um NMOS on ``open``, 0.6/0.13 um PMOS on ``open_b``) ties the ramp to ``delayed_b``, which is the rail the next hold starts from. Because ``delayed_b`` changes only when a hold ends, the clamp never pushes the ramp the wrong way when the held bit changes. The latch gate is ``open`` through two inverters whose rising edge alone is slow (a 0.15/40 um NMOS into a 0.3/20 um PMOS, about 0.11 us at tt), so a raw bit that has already changed is passed only once the ramp is on its rail. Its falling edge takes a few gate delays, so the latch still closes at once after a change. The lockout has 8 transistors more than the unclamped one, against 58 for the reset pulse that this replaces.

   The clamp cannot put the ramp on its rail within an RC time. When it closes, ``delayed_b`` is still between the rails, and the ramp leaves the reader's threshold only as fast as the long inverter slews ``delayed``. The ramp reached 5% of its rail 36 to 75 ns after ``open`` rose at tt, and a first gate delay of 10 ns gave latch openings with the ramp at 0.35 to 0.6 V. A 0.15/20 um NMOS gave 61 ns, still short of the 75 ns in low-power mode, and doubling its length lengthened the holds at rest by another 0.05 us. A weaker clamp keeps ``delayed_b`` from being pulled back across the XOR threshold, which with a 1/0.13 um NMOS made ``open`` ring for 20 ns. The fast edges of ``gate_b`` couple through the long PMOS into ``gate``, which overshoots to 1.86 V and -0.38 V for about 0.1 ns at each closing.

   The lockout bench drives the fold's sign lockout with a raw bit that toggles every 1 us (low-power) or 0.25 us (fast), faster than a hold. It prints the shortest hold as a share of the shorter hold at rest, and the largest distance of the ramp from its rail at a latch opening (``ramp_gap_at_open``, a share of the supply). The row ``lockout_min_hold`` asks for 0.75. A failed measure prints no share. The bench limits the time step to 5 ns, because in fast mode at ss_cold it stopped at 48.5 us with "timestep too small" on node ``ibias`` at 20 ns. Figures, schematic, low-power and fast:

   - old lockout, tt, fast mode: shortest hold 0.218 us against 1.265 us at rest after a rise (156 changes in 40 us), from an earlier form of the bench that toggled every 0.25 us in both modes and took the hold after a rise as its reference (``signoff sim signoff/roctan.toml lockout --corner tt``). Against the 0.71 us after a fall, this is a share of 0.31. The same run stopped with "timestep too small" in low-power mode.
   - clamp, tt: shares 1.12 and 0.99, holds at rest 4.93/2.68 us and 1.38/0.83 us (after a rise/after a fall), ramp gap at opening 0.17% and 0.37% (``signoff sim signoff/roctan.toml lockout --corner tt``). The holds at rest were 4.88/2.56 us and 1.285/0.717 us with the reset pulse. The gate delay adds about 0.11 us to every hold.
   - clamp, ss_cold: shares 1.00 and 1.22, holds 6.93/3.93 us and 1.67/1.03 us, gap 0.40% and 0.24% (same command).
   - clamp, ff_hot: shares 1.38 and 1.00, holds 4.01/2.17 us and 1.33/0.84 us, gap 0.02% and 0.42% (same command).

   The 60 us start from zero at ss_cold with the sensor at rest at -2 degrees now ends settled in both modes. In low-power mode the held sign bit rises during the start-up, falls at 8.6 us and stays low to 60 us, and in fast mode it stays low throughout. In both the ramp sits on its rail and S at about -10 mV, its level at rest (scratch decks from the standstill run folders at ss_cold, drawn cells extracted, 317 s and 222 s of analysis on one thread). The standstill row is met at every corner in both modes with a nodeset written for the clamped lockout.

   In the converter at ss_cold the fold's bias unit runs about a third below its tt value, so the magnitude lockout's hold after a rise came to 2.49 us in the 100 kHz fast-mode turn, against the 2.5 us between magnitude edges. The gate delay, 93 ns there, then held back the next change of m, which came 76 ns late at each entry of octants 3 and 7, and the turn's transition error at ss_cold rose from 0.507 to 0.887 LSB (``signoff sim signoff/roctan.toml rotate --corner ss_cold``, extracted, and a copy of its deck that saved the lockout nodes). The unclamped lockout had kept only 0.1 us of that margin. The ramp capacitor is now 13 x 13 um instead of 15 x 15 um, which shortens every hold by a quarter. With it the lockout bench reads shares of 1.31 and 1.04 at tt, 1.00 and 1.00 at ss_cold, and 1.00 and 1.00 at ff_hot (low-power and fast), with holds at rest after a rise of 4.18 and 1.18 us at tt and 5.78 and 1.42 us at ss_cold (``signoff sim signoff/roctan.toml lockout``, schematic), the standstill row still reads 0 extra changes at every corner in both modes (``signoff sim signoff/roctan.toml standstill``, extracted), and the fast-mode turn at ss_cold reads 64 codes in order and 0.508 LSB (``signoff sim signoff/roctan.toml rotate --corner ss_cold --at fast=1 --at rotation_hz=100000 --at bridge_mv=20``, extracted).

   The clamped lockout is not in the fold. In the clean-clone CI run of commit ad3b29d, which held it, two of the four low-power linearity samples at ss_cold stopped with "timestep too small" (sample 1 at 17.6 us, during the start from zero, and sample 2 at 624.9 us), which no linearity turn had done since the drawn cells came in. Every other linearity and rotate turn of that run kept 64 codes in order. The stops were not studied for lack of time. Candidates are the slow edges of the new gate-delay inverters (a 0.15/40 um NMOS and a 0.3/20 um PMOS) and the overshoot of ``gate``. The fold is back to the unclamped lockout, with its 15 x 15 um ramp capacitor, and the trap stays open. With it the four low-power samples at ss_cold ran to their end again, with DNL 0.114 LSB and INL 0.381 LSB (``signoff sim signoff/roctan.toml linearity --corner ss_cold --at fast=0``, extracted), and the model bench at ss_cold read a yield of 100% in all four runs (``signoff sim signoff/roctan.toml model --corner ss_cold``).

Converter
---------

Whole-converter turn too slow for CI
   A 1 kHz turn clocked at 10 MHz took about 18 CPU minutes, because the clock held the time step and the operating point took 28,000 of 45,000 Newton iterations. The linearity turn now has no clock: it records the ten buffered comparator outputs and the encoder RTL forms the code from their mid-rail crossings in Icarus. Every turn starts with ``uic``. One turn at tt with four mismatch samples now takes about 6 CPU minutes in fast mode and 10 in low-power mode (``signoff sim linearity``, schematic, with other runs sharing the cores).

Turn stopped at its first time point
   With ``uic`` and the supplies at full value from t = 0, mismatch runs stopped with "timestep too small" at the initial time point. The supplies now rise over 1 us, so every node starts consistent at 0 V.

Presets of the bias gates ignored
   ``.ic`` on the bias gates had no effect under ``uic`` (the gate read 1.145 V at the first point against a 0.7 V preset). The turns therefore start the bias with its own start-up and settle for 20 us (fast) or 50 us (low-power) before the recorded turn, more than the start-up, the amplifier settling and one lockout hold together.

Comparator edges stalled the clock-free turn
   Without XSPICE devices in the run, ngspice used its default truncation tolerance of 7 (XSPICE devices cut it to 1), and the run stopped with "timestep too small, trouble with node sinp" at a comparator edge 25 us into the turn. With ``trtol=1`` the same stop came back in two of four fast-mode samples at ss_cold and in all four low-power samples at ff_hot, at octant edges and comparator edges. In each case tried, the run went on with ``vntol=1e-5`` (10 uV, against the 1 uV default), which the turns now use. At the 1 mV/us of a tap in a 1 kHz turn, 10 uV is 10 ns, or 0.0006 LSB.

Held octant bit flipped by itself
   With ``reltol=3e-4``, two of four low-power mismatch samples stopped with "timestep too small" near 265 degrees, and a third read 43 codes in order, because the held magnitude bit fell from 1.2 V to 0 V within one 0.5 ns step while ``m_raw`` stayed high. The turns keep the sign-off ``reltol`` of 1e-4 and loosen only ``abstol`` and ``chgtol`` ten times, and all four samples then gave 64 codes.

Low-power turns stopped at a comparator edge
   In low-power mode the turn stopped with "timestep too small, trouble with node sinp" in all four samples at ff_hot (at 215.5, 874.6, 166.6 and 197.8 us) and in one of four at tt (at 962.8 us), while fast mode ran at every corner. Node sinp was not the cause. It is the first node of the deck that no source holds, and ngspice names the first node that fails its convergence test. With the mid-rail divider placed ahead of the sensor in the deck, the same sample stopped at 452.6 us with "trouble with node vcm". A record of every node of sample 4 at ff_hot showed that the run was taking its full 1 us step into the regenerative edge of fine comparator 3 (its output stage rose from 62 to 139 mV in the last two steps). The Newton step failed on that edge, and no shorter step recovered. The turn had loosened the current tolerance to ``abstol=1e-12``, ten times the sign-off value, and that let the step grow so far. With the sign-off ``abstol=1e-13`` restored in the deck, all four low-power samples at ff_hot ran to their end in 6.9 to 8.8 CPU minutes each, with 64 codes in order, DNL 0.084 to 0.127 LSB and INL 0.164 to 0.292 LSB (``signoff sim linearity``, ff_hot, low-power, schematic). The tt sample that had stopped at 962.8 us ran to its end as well (9.1 CPU minutes, DNL 0.085 LSB, INL 0.153 LSB), and fast mode still ran all four samples at ff_hot (6.3 to 6.8 CPU minutes each). Attempts on that sample that did not mend it, each with the stop they gave:

   - 5 pF at each sensor pin: 373.8 us
   - ``itl4=100``: 197.8 us, unchanged
   - ``chgtol=1e-16``: 483.1 us

   A 0.25 us maximum step also ran sample 4 to its end, in the same CPU time as the tighter ``abstol``, with the same DNL of 0.084 LSB and INL of 0.278 LSB.

Low-power turns stopping at ss_cold (not seen again)
   With the sign-off abstol in the linearity deck and the amplifier, fold and comparator changes of this revision, two of the four low-power samples at ss_cold stop with "timestep too small, trouble with node sinp", at 119 us (sample 3) and 996 us (sample 2), while every other corner and mode runs to its end (``signoff run signoff/roctan.toml``, schematic). A 0.25 us maximum step ran sample 3 to its end and not sample 2. Once the drawn cells were simulated extracted, with the cascoded comparator, all four low-power samples at ss_cold ran to their end in 458 to 748 s (clean-clone CI run of commit 680666f). The deck's numerics did not change, and the cause of the earlier stops was not found.

Low-power transition error at ss_cold from an unsettled start
   The low-power rotate turn at ss_cold read 1.112 LSB at transition 9 and 0.37 LSB at transition 10, while the same transitions of the other odd octants read -0.04 LSB (drawn cells extracted, 0.875 LSB on the core's schematic). The turn was recorded from 15 us, at 56.8 degrees, and transition 9 falls just before that when the converter is settled (14.58 us at tt, 14.78 us at ss_cold). At tt it came there in the first pass, before the record, and the figure took its second pass at the end of the turn. At ss_cold the first pass came at 16.58 us, inside the record, against 114.78 us in the second pass.

   We found the cause from a copy of the ss_cold deck that saved the amplifier outputs, the fold outputs, the taps, the octant and fine comparator outputs, the lockout ramps and the bias gates, run to 130 us. The bias gates had reached their final values by 3 us. The channel amplifiers had not. Their output common mode climbed to 1.09 V at 11 us and was still 0.99 V at 14.5 us and 0.77 V at 20 us against 0.604 V settled, and it settled only after about 25 us. The differential outputs lagged with it, so the angle given by S and C was 0.45 LSB behind at 14.5 us. Tap 7 (a7 - b7) crossed zero at 15.05 us against 13.99 us in the second pass, and fine comparator 7, whose inputs then sat at 0.95 V instead of 0.60 V, took 0.97 us from the -3 mV crossing to its output edge against 0.17 us. Together that put transition 9 1.76 us (1.13 LSB) late. The octant bits came up at 8.7 us with the rest of the converter, already in the second octant, and did not change again before transition 9, so the fold and the lockouts took no part.

   Nothing here is a steady-state error. The saved run's own turn from 30 to 130 us reads 0.172 LSB, with -0.02 LSB at transition 9. The rotate turn now settles 50 us in low-power mode, as the linearity turn does, and 15 us in fast mode as before. The low-power rotate run at ss_cold then reads 0.172 LSB, worst at transition 49, and takes 670 s against 512 s (``signoff sim signoff/roctan.toml rotate --corner ss_cold --at fast=0 --at rotation_hz=10000 --at bridge_mv=20``, drawn cells extracted). The same run reads 0.044 LSB at tt as before, with 76.8 uA of supply current, and 0.060 LSB at ff_hot. At ss_cold and 300 mV the turn keeps its 64 codes in order.

   In the converter at ss_cold the amplifiers start slower than the 10 us in low-power mode of the note on their start from power-up. No row covers the converter's own time to settle after power-up.

CI over its 60 minute aim (open)
   The landing CI run of commit 9894da8 took 4794 s (80 minutes) against the aim of 60, and the clean-clone run of d25d7de 85 minutes with 549 CPU minutes. The 24 linearity turns and the seven rotate turns are most of it. In a nominal fast-mode linearity turn at tt, 627 of 713 s went into loading the 848 transistors (ngspice's ``rusage``), 126,000 Newton iterations over 41,600 time points. About 85 bursts of small steps hold 23,500 of the 28,800 accepted points: the start from zero (about 5,000 points in the first 20 us), 64 code edges at about 230 points each, and the octant edges at 400 to 650. We tried the following on scratch copies of that turn (``signoff sim signoff/roctan.toml linearity --corner tt --at fast=1 --samples 0``, drawn cells extracted), and none is in the benches:

   - ``trtol=7``: stopped with "timestep too small" at the first code edge, 41 us.
   - ``chgtol=1e-14``: stopped the same way at 25.8 us.
   - ``trtol=2``: ran to its end with 15% fewer iterations (107,800). Left out, because each looser tolerance so far has stopped some sample at some corner, and a stopped turn fails CI.
   - ``method=trap``: 21% fewer iterations (99,300) but the same CPU time (718 s against 713 s), as each iteration cost more.
   - A start from the operating point at rest in code 63, from the standstill deck's nodeset: 17.5% fewer iterations at tt, and 46% in the 100 kHz fast-mode rotate turn, whose record is short beside the start. Newton then did not find the low-power operating point at ss_cold in any of the four mismatch samples or in the nominal rotate turn, and the transient fallback failed in two of the four. Moving the nodeset's 300 mV state to the turn's 200 mV and 2.8 degrees failed already at 250 mV (scratch operating points of the standstill deck at ss_cold), while the same deck at 300 mV converged with the turn's own hierarchy, options and sensor.
   - A rotate turn without the clock, its comparator edges replayed through the encoder as in the linearity turn: 29,966 accepted points and 131,700 iterations at tt in fast mode, no fewer than the clocked turn at ss_cold (29,364 and 127,900), with nearly the same figures at tt (64 codes, 0.456 LSB against 0.464, 281.3 uA).

Standstill run stalled at ff_hot and at ss_cold (fixed)
   The first standstill deck stopped with "timestep too small" at the sign flip at ff_hot. With the bridges drawn as Thevenin sources behind 1 kOhm and ``chgtol=1e-15``, the run is met at tt and ff_hot in both modes (``signoff sim standstill``, schematic). Which of the two changes mended it was not isolated. The deck starts from an operating point, because under ``uic`` its start-up at tt crept along at about 3 ns a time point. At ss_cold that operating point, found only by the transient fallback, had not finished after 17 minutes in either mode. A start under ``uic`` after a 1 us supply ramp, settling 50 us in low-power mode as the turns do, had not finished after 8 minutes at ss_cold either. Its first 4 us alone took 39 CPU seconds, with time points of about 0.3 ns through the ramp and 10 ns after it, so the start-up and not the operating point sets the cost there.

   We then ran the ss_cold deck of ``signoff sim standstill`` by hand from its run folder (extracted core, one thread, with other runs sharing the cores). The attempts and what they gave:

   - The operating point alone: dynamic gmin stepping failed after 18 s, true gmin stepping after 9 s and source stepping after 5 s. The transient fallback (ngspice's default of 10 us, supplies not ramped) then ran on and was stopped after a minute.
   - ``.nodeset`` on every node, from a ``uic`` start settled for 25 us in low-power mode: plain Newton still failed, also with ``itl1=1000`` and also with the encoder, the clock and the sensor integrators taken out. The transient fallback then finished in 2 s (317 iterations). So Newton fails on the analog netlist itself, even next to the solution, while the fallback is cheap once it starts close.
   - ``.nodeset`` on 16 nodes only (the bias gates and start-up node, the held and raw octant bits, the seven taps' outputs), with gmin and source stepping skipped: the transient fallback had not finished after 100 s in either mode.
   - A ``uic`` start after a 1 us supply ramp, a settle of 50 us and the linearity turn's tolerances (sign-off ``abstol``, ``chgtol=1e-15 trtol=1 vntol=1e-5``), low-power: ran to its end in 388 CPU seconds with 0 extra code changes. The first 20 us took 240 s and 7,000 time points, at about 0.26 ns through each comparator and Schmitt edge of the start-up (fine comparators 6 and 7 at 2.3 us, more at 8 to 16 us). After that the run needs about 13 time points a microsecond, most of them just after the two clock edges, and 0.4 to 0.9 CPU seconds a microsecond. The sign flip itself took 544 time points.
   - The same start in fast mode with a 20 us settle: the first 20 us took 265 CPU seconds, and the run was stopped there.

   The clock is therefore not what holds the start back. The cost is the start-up's comparator edges under ``uic``, or the fallback's walk from a state far from the solution.

   Once the core was simulated extracted, the deck also timed out at tt (``signoff sim standstill --corner tt --at fast=0``, still in the transient fallback after 8 minutes). In a second round we ran each deck of ``signoff sim standstill`` by hand from its run folder at every corner (extracted core, one thread), asking for the operating point alone unless stated otherwise:

   - ``.option rshunt=1e12`` alone: the singular-matrix warnings at tt (on the ladder nodes) went away, but gmin and source stepping still failed at tt and ss_cold, and the fallback was stopped after 1 to 2 minutes.
   - The settled ``.nodeset`` of the first round, scaled to ``{vdd}``, at tt with stepping skipped: the fallback had not finished after 190 s (657 nodes, and 475 nodes without the unnamed nets of the core). The same values as a ``uic`` start took 177 s for the first 3 us, at about 0.4 ns a time point.
   - ``.option klu``: the transient stopped at once with "out of memory".
   - A ``uic`` start under a 1 us ramp with loose tolerances (``reltol=1e-3 chgtol=1e-14``), meant to be tightened at a ``stop`` before the settle ends: 8 us took 24 s at ss_cold, but the run stopped with "timestep too small" at 8.8 us (ss_cold) and 0.82 us (tt).
   - ``rshunt=1e12`` with the exact settled nodeset at ss_cold: plain Newton converged in 30 iterations (0.8 s). The extracted core holds 96 floating nets, tied to ground only by 1 POhm, which is the likely cause of the failure without the shunt.
   - ``rshunt=1e12`` with a smaller nodeset: with the 131 nodes that sit at a rail, with the 16 bits, or with none, Newton ran to NaN at the comparator mirrors at tt and ss_cold. With the rail nodes and the comparators' own nodes (213) it still did. With the bias and amplifier nodes added (298 nodes), Newton converged in low-power mode at every corner (under 1.2 s). In fast mode it needed gmin stepping at tt (11 s) and ff_hot (16 s) and failed at ss_cold.
   - The same 298 nodes from the tt operating points of each mode: Newton converged at tt and ff_hot in both modes (under 1 s) and failed at ss_cold in both (the bias fell to zero).
   - The 298 nodes from the settled ss_cold state, with the nodes that move with the mode scaled by their ratio between the two modes at tt: Newton converged at every corner in both modes, in 24 to 35 iterations and about 1 s.

   The deck now carries that last nodeset, written in ``{vdd}`` and ``fast``, and ``rshunt=1e12`` as in the comparator bench (1 pA at 1 V). The nodeset names the core's nets as the extracted netlist spells them (such as ``xcmp6_hys_true``), so a renamed net in the drawn core must be renamed there too. A node that no longer exists only draws a warning, and the operating point then falls back on ngspice's stepping, which may run out of time.

   With this deck the row is met at every corner in both modes (``signoff sim standstill -j 2``, core extracted, the other blocks schematic). The operating point now takes about a second, and the transient sets the run time (ngspice's elapsed time on one thread):

   ========  =========  =============  ===========  =================
   Corner    Mode       Extra changes  Run seconds  S at the flip, mV
   ========  =========  =============  ===========  =================
   tt        low-power  0              105          2.82
   tt        fast       0              201          3.05
   ss_cold   low-power  0              96           2.21
   ss_cold   fast       0              138          2.38
   ff_hot    low-power  0              103          3.97
   ff_hot    fast       0              132          4.26
   ========  =========  =============  ===========  =================

   The bench's ``minutes`` is now 7, about twice the longer run at tt.

Fine comparators lifted to the slowest tap
   Series rppd ahead of comparators 1, 2, 3, 4 and 7 (11, 6, 3, 1 and 1 pieces of 12.96 kOhm) brought every comparator input to the 227 kOhm Elmore resistance of tap 6, which makes the seven lags equal at any input capacitance. In the 100 kHz turn at tt (schematic) the transition error rose from 0.60 to 0.86 LSB, at the first transition after each octant edge. That comparator now filtered its tap through 137 kOhm more, so it was still settling from the fold switch when it should trip. The core has no series rppd. The octant comparators are matched to the mean fine lag instead.

First transition of each octant late
   With the octant comparators' source resistance matched to the fine comparators' mean Elmore resistance (189 kOhm), the fold switched at the mean fine lag and the tap of the first comparator of the new octant had not settled on the new fold when it should trip. The first transition after each edge came 0.35 to 0.6 LSB late (tt, fast mode, 100 kHz, schematic, transition error 0.60 LSB). The octant comparators' series rppd is 54 kOhm shorter, so the fold switches 0.2 LSB ahead of the mean fine decision in fast mode, and the transition error is 0.48 LSB. A pair of 100 um2 a side (0.37 pF in fast mode), matched exactly, read 0.50 LSB.

Sign-edge codes early at 100 kHz
   The first whole-converter run at tt in fast mode put the four sign-edge transitions (codes 0, 16, 32 and 48) 0.84 LSB ahead of the others once the common delay was removed, and CI's run at ff_hot read 1.01 LSB against the limit of 1. The sign comparators read the amplifier outputs directly, while every other comparator reads a tap or the subtraction pair through 16 to 50 kOhm into its input pair's capacitance. Each sign comparator input now passes 50 kOhm of rppd, which brought the worst transition error to 0.56 LSB at tt and 0.72 LSB at ff_hot (rotate, fast mode, schematic). The sign edges still lead by about 0.7 LSB, so the delay match is not complete.

Encoder co-simulation
---------------------

Time reversal errors from the co-simulator
   ngspice's Icarus shim prints "Error: time reversal" when the analog solver steps back past a time that Icarus has already run to, which it cannot undo. It happened at every code change, because the co-simulator cuts an analog step short whenever an output is due earlier than the step's end by more than the model's ``delay``. The code now stays digital (recorded as VCD), the output delay (``latency``, 30 ns in the turn deck) is longer than the longest analog step, and the RTL's time precision is 1 ns, the tolerance below which the shim treats a step back as normal.

Standstill run too slow
   The first standstill deck took over 40 CPU minutes at tt, because the 30 ns output latency of the co-simulation held the analog step to 25 ns over 330 us. The latency is now a parameter of the converter top, and the standstill deck, whose clock runs at 1 MHz, sets it to 300 ns with 250 ns steps. The run then took about 3 minutes.

Unknown code for one clock
   The input bridges had an unknown band from 0.3 to 0.7 of the supply. A clock edge during a comparator edge sampled X, which ran through the synchronisers to the code. The bridges now have one threshold at mid-rail.

Clock pin never read
   The encoder view passed every comparator output and rst_n through its mid-rail bridge, but took clk straight into the co-simulated RTL. Driven as a chip's clock is driven, a 0 to 1.2 V pulse through 100 Ohm, the pin got ngspice's automatic bridge, whose default thresholds that clock never reaches, so the code stayed 0 (row encoder_pin_read, 5 of 5 held states wrong at tt). The turn benches had fed the pin from a digital oscillator, straight onto the digital side. The clock now passes the same mid-rail bridge as rst_n, and every bench drives it through 100 Ohm with 0.2 ns edges.

Time points of a pulse clock
   With the clock from a pulse source, a 4 us piece of the fast turn at tt took 10,508 time points against 1,811 with the digital oscillator, because every pulse corner is a breakpoint that cuts the step and the integration order. A digital oscillator into a dac bridge with the same edges took 4,546. The turn and standstill benches use that driver, and the standstill clock's edges sit a quarter period off the whole microseconds, since a pulse edge on the step of its sensor control had stopped that run with too small a time step. The fast turn at tt took 1078 s of analysis with this driver against 713 s with the oscillator alone.

Supply current over the limit with the encoder's logic
   The supply rows counted the analog turn alone, with the encoder as a co-simulated model that draws no current, and the current budget had no line for the logic. The encoder's routed netlist on the kit's cells, simulated beside the turn at tt, drew 71.9 uA at the 100 MHz clock and 7.2 uA at 10 MHz, which gave 353.2 and 83.8 uA against 350 and 80. Nearly all of it is the clock tree and the 26 flip-flops' clock inverters, so it follows the clock. The clock now runs at 50 MHz in fast mode and 2.5 MHz in low-power mode (500 and 250 times the specified rotation rate), which gives 317.7 and 78.5 uA at tt, with transition errors of at most 0.565 and 0.236 LSB over the corners. The linearity turn replays its events at the same clocks, and the model's agreement adds the encoder's mean latency of 2.5 clocks to every comparator delay (without it the nominal low-power turn at tt read 0.095 LSB of rms difference, with it 0.032).

Differential margin under 55 degrees with the converter's load
   The loop bench loaded each amplifier with a lumped 67 kOhm and 1 pF a side and read 69 deg or more. Broken inside the whole converter, drawn cells extracted, amplifier C reads 54.70 deg at ff_hot in fast mode at 47 degrees, where the fold routes its signal to f1, and amplifier S 54.99 deg at 3 degrees (``signoff sim signoff/roctan.toml loop`` on commit 0d8b94e). The fold, the strings and the comparator inputs near their trip points load the outputs more than the lumped model and lower the second pole. A larger nulling resistor puts the Miller zero in the left half-plane and gives that phase back, at the cost of the closed loop's peaking, so three values were tried (same bench at every corner in both modes, and ``signoff sim signoff/roctan.toml ota --samples 0``, amplifier schematic): 40 kOhm gave 63.35 deg but a closed-loop bandwidth of 0.988 MHz at ff_hot in fast mode against 1.145 MHz before; 30 kOhm gave 58.70 deg and 1.066 MHz; 35 kOhm gave 61.02 deg (amplifier C at 47 degrees), 1.025 MHz at ff_hot and 1.370 MHz at ss_cold, 78.05 deg of common-mode margin and 114.05 Ohm of output resistance at most. In the clean-clone CI run of that amplifier (commit f4c57ef) three of the four low-power linearity turns at ss_cold, samples 2, 3 and 4, stopped with "timestep too small" at 245, 17 and 871 us (nodes ``xdut.icas_c`` and ``sinp``), so the DNL, INL and model agreement rows gave no value there, while every other row held. Its six rotate turns took the same numbers of time points as an earlier rotate run of the 22 kOhm amplifier, within 2%, at 1.3 to 1.45 times the CPU time, so that run's 97 minutes of wall time come mostly from a slower machine and not from the amplifier. Rerun alone from that run's deck (35 kOhm, sample 3), the turn stopped again at 17.151 us; with only the transient's end moved from 1.05 ms to 30 us, the same deck ran through 30 us at both 35 and 22 kOhm, so the stall hangs on the step sequence as well as on the amplifier. The amplifier kept 22 kOhm until the turns ran.

   The stops were read from copies of the turns' decks with every node saved (35 kOhm, ``signoff sim signoff/roctan.toml linearity --corner ss_cold --at fast=0``, where samples 2, 3 and 4 stopped again at 245.077, 17.151 and 870.834 us). In sample 3, during the start from zero with both amplifiers' outputs still near vdd, and in sample 2, during the turn, an octant comparator's output (m and c) was falling through about 0.68 V into the input inverter of its lockout latch, whose output had just passed zero, when every step down to 1.25e-18 s failed. Which device's evaluation stops Newton there was not found. With the 1 TOhm shunt of the loop and noise benches at every node (``rshunt=1e12``, 1 pA at 1 V) in the linearity deck, all four samples ran through, with DNL 0.126 LSB, INL 0.388 LSB and model agreement 0.063 LSB at worst (same command). The twenty other linearity turns with the shunt and 35 kOhm ran to their end as well (``signoff sim signoff/roctan.toml linearity`` at tt and ff_hot in both modes and at ss_cold in fast mode). The amplifier now has 35 kOhm nulling resistors and the linearity deck that shunt. The loop bench reads 61.02 deg at worst (amplifier C at 47 degrees, ff_hot, fast) and 78.05 deg for the common-mode loop (``signoff sim signoff/roctan.toml loop -j 2``), and the ota bench 1.025 MHz of closed-loop bandwidth at ff_hot in fast mode and 114.05 Ohm at most (``signoff sim signoff/roctan.toml ota loop_lumped --samples 0``).

Cost of the converter-loaded loop deck
   The first deck with both amplifiers broken inside the converter took 34 minutes a run, because every operating point, those of the eight ac runs at each angle included, was a 20 us transient from zero. The bench now settles once, turning the sensor through its three angles in one transient, and writes the node voltages at the end of each rest; the loop runs solve the operating point by Newton from them in about 10 s an angle. Newton from the settled state failed at ss_cold (gmin and source stepping, then ngspice's transient fallback, about 90 s each) until the settle rested 50 us in low-power mode, where the amplifiers' output common mode settles only after about 25 us, and the deck took the 1 TOhm shunt of the standstill bench. With 20 ns steps the settle stopped at tt in fast mode with "timestep too small", and with 10 ns steps at ss_cold in low-power mode at 16.2 us into the start from zero (clean-clone CI run of commit 8466e73, the first with the comparator's full-height tie column), as the sign comparator's output rose into its lockout latch; the node between the two PMOS of the latch's input stage had been lifted to 1.28 V, above vdd, during the supply ramp and held there. The step is now 5 ns. The six settles then ran to their end in 216 to 377 s of analysis, with 12,969 time points at most in fast mode and 24,341 in low-power mode, and read the same margins as before, 61.02 and 78.05 deg at worst (``signoff sim signoff/roctan.toml loop -j 6``, drawn cells extracted). With the small_miller fault the settle had not ended after 11 minutes, since the ringing amplifiers held the time step down, so 5 pF is added across each Miller capacitor while the bench settles and set to zero for the loop runs. The fault's settle then took 8,259 time points at tt in fast mode, like the design's, and its differential loop read -41.7 deg there with the 22 kOhm nulling resistors (and 8.2 deg at ss_cold in low-power mode with 40 kOhm). In the clean-clone CI run of commit f4c57ef the fault's six runs of the bench raised the faults' time from 8.6 to 13.9 minutes, in a run of 112.7 minutes against CI's 120, so the fault is now judged on the lumped-load bench of the amplifier alone (``benches/loop_lumped.sp``, own row phase_margin_lumped, 69.3 deg worst and -34.7 deg at tt in fast mode under the fault with 22 kOhm, 75.3 and -31.4 deg with 35 kOhm), and the converter-loaded bench carries the locked rows.

Noise bench operating point
   At ss_cold in low-power mode the operating point of the noise bench went to NaN, and gmin stepping, source stepping and the transient start all failed. The deck adds ``rshunt=1e12`` and moves the bridge arms with ``alter`` through 10, 5 and 3 degrees, so that each operating point starts from the last.

Encoder testbench
-----------------

``$countones`` miscount in Icarus
   Icarus 13 gave 7 for a one-bit difference when counting the ones of an XOR inside an automatic task. The bench XORs into a variable and sums the bits in a loop.

Bubbles that cannot be corrected
   A bit flipped one or two places from the thermometer edge gives the pattern of another valid input, so no three-input majority can remove it. The bench flips only bits whose neighbours agree on both sides. A comparator error next to a transition therefore moves the code by one.

Layout
------

Stubs of the two comparator rows shorted in the channel
   Both device rows of a comparator reached the channel tracks on Metal2, so stubs from above and below met wherever their x positions came within 0.47 um (M2.b), and the shorted nets made Magic's extraction run for more than ten minutes. The row above the channel now reaches the tracks on Metal4, so the two rows never share a layer there.

Latch-up reach of single taps
   One ptap and one ntap at a row's end left most of the NMOS and PMOS more than 20 um from a tie (LU.a, LU.b). Taps now sit every 15 um along the far edge of each row, joined by a Metal1 strap.

Comparator upper row out of latch-up reach
   The right tie column stopped at the bias column's top, 45.5 um, so the middle of the upper row (the n-side second-stage and steering NMOS) lay more than 20 um from every substrate tie, against the kit's latch-up rule LU.b: two parts in the comparator and fourteen in the core. The kit's deck as signoff runs it passes a whole active area once any part of it is in reach, so it did not report them. The right column now runs the full height like the left one, and the inner edges of the two columns are 39 um apart. Every part of N+ active outside the wells then lies within 20 um of a tie (KLayout, on the built comparator and core GDS, each ptap area grown by a 20 um disc), and both cells pass DRC and LVS (``signoff run signoff/comparator.toml --only drc,lvs`` and the same for the core).

Sense gates left unconnected
   The ntap strap's stub replaced the vdd stubs already collected from the sense transistor gates, which left their contacts without Metal1 (Cnt.h, M1.c). The strap's stub is now added to the list.

Via pads under the minimum area
   A via pad of 0.26 x 0.4 um left alone at a port is 0.104 um2, under the 0.144 um2 Metal2 minimum (M2.d). Every via pad is now 0.26 x 0.6 um.

Comparator slower once drawn
   With the drawn comparator extracted (C only) in place of its schematic, ``comparator_delay_fast`` read 171 ns at tt against 120 ns (``signoff sim comparator``, 102 ns on the schematic). The wiring added 25 to 45 fF on the load, common-mode and output-stage nodes, most of it between neighbouring stubs and tracks. Narrow tracks at a wider pitch, with the inputs kept apart from the loads and vdd between the loads and the switching nets, gave 155 ns. Placing the output stage's PMOS right above its NMOS gave 156 ns, and a 0.9 um pitch gave 163 ns. With the wiring on the load and common-mode nodes removed from the netlist the delay was 139 ns, and with that on the output-stage nodes removed it was 122 ns.

   Removing only the couplings between ``stage`` and ``mirror``, ``stage`` and ``drain_up``, and ``drain_down`` and ``mirror`` (25 fF in all) gave 136 ns, and moving the same capacitance to vss gave 148 ns, so the couplings act as Miller capacitance across the mirror and the copy. We made two changes:

   - The output stage is smaller. The second pair is 8 um wide instead of 16 um and the four PMOS of the mirrors are 1 x 1 um instead of 2 x 2 um, which takes gate capacitance off the load nodes and the mirror nodes at the same currents. On the schematic at tt the delay went from 102 ns to 88 ns (96 ns with the PMOS alone, 94 ns with the pair alone), and every comparator row is still met at tt, ss_cold and ff_hot. Drawn as before, the extracted delay went from 156 ns to 141 ns.
   - Channel tracks whose spans do not meet now share a lane, so the channel holds 15 lanes instead of 20 tracks and every stub that crosses it is shorter. The comparator drawn alone also used to run every inner track out to its right edge, which the core never did, so it read slower than the comparators in the core. Only its ports now leave the cell. Together these gave 114.6 ns at tt and 114.2 ns at ff_hot.

Comparator delay at ss_cold once drawn (open)
   The extracted comparator reads 124.3 ns at ss_cold against 120 ns (96 ns on the schematic). The load nodes still carry their long tracks across the preamplifier, so a compact floorplan with the loads and the output stage around the input pair is the next step.

Tied hysteresis lost in low-power mode
   Two of the drawn variants above read a hysteresis of -0.0001 mV with hys tied to out at tt in low-power mode, where the output fell back at once after its first edge. The variant drawn in the first round read 2.93 mV, so this depends on small couplings into the load nodes and is a margin concern for the comparator. With the output stage smaller and the channel packed, the extracted comparator reads 2.93 mV at tt and 4.25 mV at ff_hot but 0 mV at ss_cold in low-power mode (2.30 mV on the schematic), so the loss is open at ss_cold.

Fast turns lose code order on the extracted core (open)
   With the core's layout key in ``signoff/roctan.toml``, the 100 kHz fast-mode turn kept 13 to 14 codes in order at every corner. At each octant edge where the magnitude comparator flips, the code went 6, 9, 8, 9 instead of 6, 7, 8, 9: the magnitude comparator (schematic) flipped about 110 ns after fine comparator 6 instead of two LSB (312 ns), before fine comparator 7 (extracted) had tripped. The fine comparators therefore lag the octant comparators by about 200 ns in the turn, far more than the 27 ns that the comparator bench shows between the drawn and the schematic comparator at tt. The low-power turns kept every code, with a transition error of 0.853 LSB at ss_cold against 0.124 on the schematic. The converter benches simulate the core's schematic until the lag is found and the drawn comparators are brought to the speed of the octant comparators.

Trip bench on the extracted core timing out
   The core's trip bench first ran with the solver defaults, since ``signoff/core.toml`` had no ``[spice]`` options, and three of its six runs on the extracted core stopped with "timestep too small" at ``f1p``. With gear and the sign-off tolerances every run took more than its 3 minutes, because the deck also carried the comparator bench's backward Euler (``maxord=1``). Second-order gear took 55 s against more than 6 minutes for the same run at tt, with the same trip error of 0.0053 LSB. The configuration now has the options of ``signoff/roctan.toml`` and the deck keeps only the 1 TOhm shunt.

Resistor bodies extracted as floating nets
   Magic extracts the body of every rppd piece as a net of its own, with a few fF to the substrate and no device terminal but the resistor's third node, so the redrawn core's netlist still holds about 110 such nets (94 pieces and 16 dummy pieces, ``signoff extract signoff/core.toml core``). They come from the extraction, not from the drawing: every dummy piece is tied to vss at both ends. The kit's rppd model already carries the body capacitance, and the solver shunts these nets through the deck's 1 TOhm ``rshunt``.

Replay events in the same picosecond
   In the first linearity turns on the new comparator (tt, both modes, schematic) the two sign comparators crossed mid-rail 0.05 ps apart at power-up. The event file carried 0.1 ps while the replay bench delays in whole picoseconds, so the second event lay behind the bench's time and the replay stopped with "time goes back". Events are now written in whole picoseconds, and crossings that fall in one picosecond become one event with the last state (a pytest case covers it). The replay of those two turns then gave 64 codes in order, DNL 0.027 and 0.014 LSB and INL 0.047 and 0.041 LSB (low-power and fast mode, nominal devices).

Standstill start on the drawn cells
   The standstill deck's nodeset named the comparators' nets as in the core's schematic (``xcore.xcmp1.tail``), which the extracted core spells ``xcore.xcmp1_tail``, so every run stopped with a nodeset syntax error in the clean-clone CI run of commit 680666f. With the names mended, the low-power runs at ss_cold and ff_hot still failed gmin and source stepping, and the transient start ran past the bench's 7 minutes. Its values were still those of the comparator before its cascode, and the bias has since changed too.

   A nodeset from the settled state of a start from zero at ss_cold did not serve. Sixty microseconds after power-up at -2 degrees the sign lockout was trapped (see the note on the sign lockout) in both modes, so those states are not the state at rest. The operating points that ngspice's transient fallback finds at ss_cold were no better: the c bit or a lockout ramp sat at the wrong level. The tt operating points were right in both modes, and a nodeset from them converged at tt and ff_hot but not at ss_cold.

   ``benches/standstill_nodeset.py`` now writes the nodeset from the operating points at rest at tt and at ss_cold in both modes, keyed on the supply (ss_cold below 1.17 V) and the mode pin. It runs the bench's own decks with the clock and the encoder's co-simulation taken out, because every event iteration made ngspice repeat the whole operating point and its fallback (4 passes in 10 minutes against one pass of 2 minutes without them). The operating points start from the nodeset already in the deck and must reach the rest levels of the three octant bits and their lockout ramps, or the script fails. The first nodeset of this kind was put together by hand from the tt operating points and the ss_cold operating points that Newton reached from a mixed guess: tt levels, the bias nodes of the settled ss_cold states, and, in fast mode, the ss_cold operating point of the circuit before the bias change. Each operating point then takes about 2 s.

   With that nodeset Newton converges at every corner in both modes without stepping, and the row is met everywhere with 0 extra changes (``signoff sim signoff/roctan.toml standstill -j 4``, drawn cells extracted). The runs took 67.6 to 127.6 s on one thread (127.6 s at tt in fast mode), so the bench's ``minutes`` is now 5.



Model bench
-----------

Schmitt copies losing their state in a DC sweep
   The first comparator deck swept ten copies with hys tied to out up and then down. Wherever a sweep point needed gmin or source stepping, every copy restarted from a fresh operating point, so all ten read the same upper trip level (2.125 mV at tt). Each copy's hys is now taken from a source through an ideal switch for the two sweeps, held low for the upper trip and high for the lower one, and tied to out for the delay transient.

Ten Schmitt copies on a slow ramp too slow for CI
   A transient with the comparator bench's slow ramp on ten Schmitt copies took 6.5 CPU minutes at tt in fast mode, and the tied copies' operating point fell back to a transient start. The trip levels now come from the DC sweeps (9 s for both), and the transient, which only drives the two edges at the tap slew, starts with hys held and ties it after one unit (30 s).

Noise operating point stalling at ss_cold with mismatch
   The noise deck of the whole chain with all ten comparators did not converge at ss_cold in fast mode (gmin and source stepping failed and the transient start ran past 5 minutes), both at 23 deg and mid-code. With either the three octant comparators or the seven fine comparators alone it converges directly, so the bench reads their inputs in two decks.
