Design review findings
======================

The plan was reviewed before design work by reading and hand calculation, and a second
reading added three cases (S1 to S3). The first cut was then read as netlists and waveforms,
and one more reading of the revised plan added C1 to C13. Each finding is listed with the run or
test that covers it and where it stands. A status of *open* means the case is still on the pending
list with its measured figure. Figures are from schematic runs of the named bench, with the
limiter, trim DAC and StrongARM taken from their extracted layouts where the status says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by, status
   * - R1
     - First 500 uA pulse from maximum gain: a passive detector releases at its droop rate, the
       integrator winds up and agc_settle misses by far, while a railed loop could look settled
       against the run's last value
     - blocks agc_settle
     - Detector with fast release while the preamp error is outside a window, clamped gate
       travel, settling judged against the sample's own Vsw
     - channel at 500u, every corner (agc_settle_us); loops (agc_overshoot_pct); channel from maximum gain at 10 and 500 uA, acquire at 50 and 150 uA. Open: the sampled loop does not wind up and the gate is within 20 mV of its end 0.32 to 0.76 us after the first light, but the swing stands 5.1 to 14.7% above its own Vsw, so agc_settle misses at every corner (CI run of 1636df5). A dark clamp holds the gate one Vgs above ground
   * - R2
     - TIA pair and detector offsets put the threshold beside the real midpoint by about
       1.5 mV rms, hidden by a threshold error taken against the dummy
     - blocks threshold_error
     - 6-bit AGC search at dark with Vsw off through SA2, error_mv taken against the sample's
       own dark and '1' levels
     - threshold bench, 20 samples at ss_cold, prints dark_offset_mv beside error_mv. Open: the AGC search runs with seven bits, and error_mv is -3.28 to +6.77 mV over the 20 samples of the CI run of ec3ad50 (first cut +7.5 to +18.6)
   * - R3
     - A passive minimum detector shifts with duty cycle by n Vt ln 2 against its always-on
       replica, so the swing settles 10 to 15% high
     - blocks pwd_10u
     - Active detector whose shift does not depend on duty cycle
     - channel at 10u prints swing_mv beside pwd_ns. Partly fixed: the detector is active, but the swing sits between 7% below and 17% above its own Vsw over the corners (channel, 8d7ad64), and the true detector still misses single '1's (C2)
   * - R4
     - Q of the shunt TIA rises as the AGC lowers Rt, overshoot 14 to 39%
     - blocks tia_stability
     - AGC device across the gain-stage load on the same control
     - loops at 10u, 100u and 500u, every corner, now on the whole channel. Open: 20.2% at
       ss_hot and 10 uA, under 15% at the other eleven points
   * - R5
     - At 10 uA the wide AGC device is below threshold, half swing falls at 0.3 of the peak
       current and every '1' widens by 1 to 1.4 ns
     - blocks pwd_10u
     - Linear low-range branch, wide device sequenced off below about 50 uA
     - tia_dc prints half_share (project row half_swing_share). Fixed: 0.45 to 0.50 at every corner
   * - R6
     - Constant-gm follower sinks fall to half at ss_cold and the follower cuts off in a 500 uA
       '1'
     - blocks function at ss_cold
     - Follower sinks from Vx over res_high_po, 0.3 mA kept at the 500 uA peak at ss_cold
     - tia_dc prints follower_ua at 500 uA (project row follower_current). Fixed: the sink is 48 times Vx/R, 368 uA at ss_hot; 250 uA at one corner crossing (fast devices, high passives, 125 C), listed as pending
   * - R7
     - Real ss_cold levels leave the TIA load and AGC devices little headroom at the ripple
       trough
     - costs most of a margin
     - Levels redone from the kit, checked by .op at 1.62 and 1.57 V
     - headroom_tia at ss_cold, 1.62 and 1.57 V (project row tia_headroom). Fixed: 17 mV of margin at ss_cold and 1.57 V, in the whole channel, worst device the integrator's PMOS output
   * - R8
     - Limiter stages with plain diode loads sit near 0.65 V and leave the tails in triode at
       the ripple trough
     - costs most of a margin
     - res_high_po bleed beside each diode load, n-wells to source
     - limiter bench prints tail_margin_mv (project row limiter_tails). Fixed: 140 mV at ss_cold and 1.62 V on the extracted limiter; a pair leaves saturation with fast devices at 125 C (corner crossings)
   * - R9
     - SA1 offset over the chain gain is larger than budgeted, and the D2C decides in
       operation
     - costs most of a margin
     - SA and D2C offsets 6 mV rms or less, chain gain 40 dB or more
     - strongarm and d2c offset rows, limiter gain row. Fixed on nominal and mismatch runs: SA 3.8 mV rms on its extracted layout, converter 3.8 mV rms, gain 40.1 dB or more on the extracted limiter
   * - R10
     - A DAC segment one unit short is passed by the yield row with about 94% chance
     - blocks the faults check
     - Model fault is bit 6 at half weight, one-unit slips go to the DAC's own DNL row
     - Built: the fault dac_bit6_half_weight is judged on threshold_nominal, the model's
       calibrated threshold at nominal devices at every corner (+0.45, +0.51, +0.37 and -0.13 mV
       at tt, ss_cold, ss_hot and ff_cold, -11.5 to -13.9 mV with the fault, yield bench with no
       samples, note "CPU time of the benches"); the yield row itself is open (50 of 100)
   * - R11
     - The search starts 1 us after the supply ramp, so a slow bias moves the LSB during the
       first decisions
     - minor
     - Start-up limit 0.5 us, 100 ns ramp added
     - startup at 100n and 100u, -40 and 125 C (row startup). Fixed: 0.17 us at worst
   * - R12
     - CPU budget of the whole run
     - minor
     - Budget rebuilt, CPU time of each bench recorded
     - the note "CPU time of the benches" and the CI wall time printed by .ci/run. Open: the
       extracted trim DAC roughly doubled the CPU time of every whole-channel run (C13)
   * - S1
     - The FSM has no power-on reset; flip-flops wake in random states, cal_done could be high
       before en, and an en synchroniser waking at 1 could miss the rising edge
     - blocks function
     - en low is the asynchronous reset of every flip-flop, released through the synchroniser;
       en must stay low until the supply is valid
     - RTL bench (cal_logic) starts every register unknown and fails on any unknown output once
       en is low; also checks en low in the middle of a search. Fixed
   * - S2
     - The threshold code, the release of cal and cal_done in one cycle let out pulse high in
       the dark while the new code settles
     - false turn-on
     - The code and the release of cal come one cycle before cal_done
     - RTL bench checks cal low before cal_done; channel prints dark_edges, the out edges
       between en and the first light, counted into errors (project row dark_output).
       Fixed: no dark edge at any corner
   * - S3
     - pwd_10u can pass on schematics that carry no layout parasitics
     - blocks pwd_10u
     - Once the limiter, trim DAC and StrongARM are drawn, the channel, ripple and threshold
       decks take their extracted netlists and fail if one is missing
     - Fixed: signoff/taurx.toml gives the three cells their layout keys, so every bench that
       instantiates them simulates the extracted netlist, and a missing GDS leaves its rows
       unmeasured

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by, status
   * - C1
     - 2 k LSB against Vsw was 0.88 at tt and 0.80 at ss_cold, because Vsw and Rt were resistors
       of other sizes with another share of head resistance, fed through other mirrors
     - blocks threshold_error, pwd_10u, ripple
     - Vsw from four of Rt's unit resistors and 80 of the trim DAC's units off its own diode; DAC
       units moved to 0.35 to 0.45 V of drain behind wider cascodes so every group sees the same
       drain voltage
     - swing_ratio at every corner (stretch row budget_ratio). Fixed: -0.14 to +0.12%, CI run
       of ec3ad50 (note "Threshold code against the regulated swing")
   * - C2
     - The true detector's hold sat 5 to 7 mV above the pulse minimum while the replica sat on
       its level, because its OTA slews from a rail at every pulse
     - blocks agc_settle, threshold_error
     - Both detectors held in the same state between pulses. A subthreshold clamp on the sink
       gate, boost paths and a keep-off on the fast release were tried
     - detector at every corner (stretch rows budget_detector_single, _pulse, _long). Open:
       up to 25.6 mV on 50 ns pulses, -37.3 mV on single '1's and 5.3 mV on a long run, all at
       ss_hot, CI run of ec3ad50 (note "True detector on pulses against the replica")
   * - C3
     - The AGC search covered +-16 mV against about 12 mV rms of detector and preamp offset; one
       sample railed at code 0
     - blocks threshold_error
     - Seven AGC bits of 0.94 mV, +-60 mV; the threshold bench prints both codes and fails a code
       at either end
     - threshold, 20 samples at ss_cold (project row search_codes). Fixed: both codes at least 15
       from an end in the CI run of ec3ad50; the post log of each sample lists SA2's reading at
       every decision
   * - C4
     - The integrator's offset is outside the search, which left about 5 mV at the detectors
     - blocks threshold_error, agc_settle
     - First-stage pair cascoded so its source-drain voltage does not change between cal and
       operation; integrator mirrors at L 6. The integrator is still outside the search
     - swing_ratio at every corner (stretch row budget_loop_residual). Open: 0.34 to 1.16 mV
       against 0.3, CI run of ec3ad50 (note "AGC loop residual after the search")
   * - C5
     - make sim exits on a missed row and never draws its plot
     - first command fails
     - The plot is drawn whatever the rows say; make fails only when the run left no record
     - make sim. Fixed
   * - C6
     - The first light triangle of the threshold bench did not cross for 8 of 20 samples
     - a reported figure missing
     - The triangle before calibration goes to 40 uA, so it crosses at any AGC state
     - threshold, 20 samples (stretch row threshold_untrimmed). Fixed: -10.5 to +6.8 mV, every
       sample measured, CI run of ec3ad50
   * - C7
     - The loops bench fed the TIA pair and AGC from ideal 20 uA sources and a limiter estimate
     - breaks the no-ideal-source rule
     - The bench runs the whole channel with its logic pins at DC, as the noise bench does
     - loops at every corner. Fixed in the bench; the rows it holds are open, 20.2% TIA
       overshoot at ss_hot and 10 uA and AGC overshoot missed at 11 of 12 points
   * - C8
     - Two cells of this table held pasted text of another row
     - wrong record
     - Rewritten
     - reading this table. Fixed
   * - C9
     - The Vsw current and resistor were seen by no search and came from separate mirror chains
     - blocks threshold_error, threshold_yield
     - Vsw is 80 units of the DAC's own array, its resistor four of Rt's units
     - threshold, 20 samples; the yield bench is not built yet
   * - C10
     - The detector catches the TIA's overshoot, so the threshold sits past the flat '1' level's
       midpoint
     - blocks threshold_error
     - None yet. The TIA still overshoots about 8% at 10 uA
     - detector at every corner (stretch row budget_overshoot_gap). Open: 0.68 to 5.19 mV at
       the threshold against 0.05, CI run of ec3ad50
   * - C11
     - A static half-LSB shift moves the null and the found code together
     - costs a third of the limit
     - Half a step toward the lower code in both DACs, on only while cal is high
     - threshold, 20 samples, the mean of error_mv
   * - C12
     - The plan's own budget left 1.5 sigma for the threshold row
     - blocks threshold_error, threshold_yield
     - Budget rebuilt to 0.25 mV fixed and 0.25 mV rms, each line with a stretch row of its own
     - the stretch rows budget_* at every corner
   * - C13
     - The extracted trim DAC returns hundreds of unit devices and slows every channel run
     - CI time
     - Units whose matching sets the threshold stay one device each (336); the diode and the
       fixed group are drawn as 18 wide devices; 525 devices in all with 106 dummies
     - the note "CPU time of the benches". Open: a channel run went from about 4 to about 13
       CPU minutes, whole-channel DC sweeps step gmin at every point, and CI takes about 85 minutes

Review of the AGC loop
----------------------

After the corners, the drawn core and the model, six binding rows still missed through the AGC
loop. The loops bench was rerun with the detector, preamp and gate nets saved, five threshold
samples of an unused seed were run at ss_cold, and the revised plan, the netlists and a
behavioural model of the loop were read and recalculated (D0 to D5). The channel now has a
sampled loop (note "AGC acquisition from maximum gain"): both holds release at a constant rate,
and the preamp reads them only inside a window from the decision while the true detector is in
contact with its input. The TIA and integrator changes of D2, D4 and D5 are on the branch
agc-loop only (note "Windowed AGC loop, first cut").

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by, status
   * - D0
     - The free-running detector catches the edge overshoot of a pulse and droops at about
       20 mV/us, and the integrator (about 70 uS into 3 pF) moves the swing many times faster
       than that, so the gate cycles (1.11 to 1.22 V every 0.8 us at tt and 100 uA) and a
       threshold sample's '1' level was still moving 1.3 us into the square wave
     - blocks agc_settle, agc_stability, tia_stability, pwd_10u, ripple, threshold_error,
       threshold_yield, model_agreement
     - Detectors refreshed in a window that each decided '1' opens, held outside it, the replica
       switched alike; a linear integrator near 4e6 /s per volt of swing error
     - loops, channel and acquire benches, the loop model (taurx/agc_model.py and its tests).
       The channel has a sampled loop instead: holds read only inside the window while the true
       detector is in contact, constant release, an integrator of about 1.2e8 /s per volt that
       runs only while sampling, at half its rate in the wide-device range (D8). agc_stability
       0.007 to 2.5% at the 12 points (loops, CI run of 7e0106c)
   * - D1
     - A minimum detector reset at a '1' does not see a gain cut inside a long run, so the gate
       runs far past its point and the next pulses are lost
     - blocks agc_settle, function, agc_stability
     - The holds release at a constant 4 V/us, 12 uA more while the preamp reads a large error,
       and a sample ends when the true detector leaves contact, before the trailing edge
     - the channel and acquire benches print lost_ones, the loop model prints lost_pulses. No
       pulse lost at 10, 50, 150 and 500 uA from maximum gain at the four corners (channel and
       acquire, CI run of 1636df5); the missing-pulse output is not built
   * - D2
     - A slew limited for stale readings settles in 1.0 to 2.4 us, and the gate travel at
       ss_cold was about 0.94 V with a dead band between the two AGC devices
     - blocks agc_settle
     - A control gain of about 2 on the AGC gates, a wide device on a follower, the low-range
       gate overlapping its onset and a dark clamp (branch agc-tia)
     - tia_dc prints S and the travel (rows gain_law_ratio and gate_travel on the branch).
       Open: the dark clamp is in the channel, and the gate moves from its dark rest at 0.55 to
       0.63 V to 1.26 to 1.41 V at 500 uA over the corners (channel, CI run of 1636df5); the
       gain-law changes are on the branch only
   * - D3
     - SA2 reading the integrator's output would see every earlier trial and move 0.2 times
       the swing error in the 50 ns before its strobe
     - blocks threshold_error
     - SA2 stays on the preamp's high-gain output, and the integrator's offset is kept small by
       design
     - threshold codes and the yield bench; the sa2_kick bench reads the kick that SA2 leaves
       on that output (row sa2_kick_residual). Met on main: SA2 is on pa_p and pa_n; the
       branch integrator's offset is -0.04 mV at tt
   * - D4
     - With about 12 uS from swing error to gate, a mirror's drain-voltage error leaves 5 to
       8 mV of swing error that depends on the gate, which the search at minimum gain never sees
     - blocks threshold_error
     - Both output devices cascoded, DC gain 5000 or more
     - the integrator bench's dc_gain (branch row integrator_dc_gain: 6630 at tt); the stretch
       row budget_loop_residual on main. Open: not in the channel
   * - D5
     - The window opens where a second-order TIA peaks, and 4.5% overshoot at 10 uA puts
       1.8 mV on the threshold
     - blocks threshold_error
     - 0.29 pF across Rf, so the 10 uA overshoot is 0.2% or less (branch agc-tia)
     - tia_step (row tia_overshoot_10u on the branch: 0.002 to 0.04% at the four corners with
       the gate held); the detector's overshoot gap on main. Open: not in the channel
   * - D6
     - From maximum gain the held minimum drooped at 20 mV/us; pulses were lost from 10 to
       500 uA
     - blocks function, PWD
     - Sampled loop (D0, D1); shunt drive from dum_out
     - channel and acquire rows from maximum gain: met at four corners (CI run of 7e0106c);
       0 errors at the 36 points of the nine other crossings before the rate schedule, and at
       loops 100 uA and acquire 10 uA there with it (signoff sim, notes "AGC acquisition from
       maximum gain" and "AGC loop on long runs")
   * - D7
     - Dummy MIM 4.05 pF, photodiode 2 pF: supply ripple reached tia_out - dum_out at 123 to
       281 mV/V
     - adds ripple PWD
     - Four 0.50 pF units (2.00 pF)
     - dummy bench, rows dummy_capacitance and dummy_supply_transfer: met (CI run of 7e0106c)
   * - D8
     - Runs of eight '1's at 100 uA lost pulses: the loop swung inside runs behind 25 ns of lag
     - blocks function, tia_stability
     - Integrator rate halved in the wide-device range
     - loops bench, row runs_of_eight_function: met (CI run of 7e0106c)
