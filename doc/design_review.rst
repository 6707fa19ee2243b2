Design review findings
======================

The plan was reviewed before design work by reading and hand calculation, and a second
reading added three cases (S1 to S3). Each finding is listed with the run or test that covers
it and where it stands in this first cut. A status of *open* means the case is still on the pending
list with its measured figure. Every figure here is from schematic runs of the named bench.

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
     - channel at 500u, every corner (agc_settle_us); loops (agc_overshoot_pct). Open: the loop does not wind up, but the swing settles 12 to 20% high, so agc_settle misses at every corner. There is no separate clamp on the gate; its travel is limited by the integrator's slew only
   * - R2
     - TIA pair and detector offsets put the threshold beside the real midpoint by about
       1.5 mV rms, hidden by a threshold error taken against the dummy
     - blocks threshold_error
     - 6-bit AGC search at dark with Vsw off through SA2, error_mv taken against the sample's
       own dark and '1' levels
     - threshold bench, 20 samples at ss_cold, prints dark_offset_mv beside error_mv. Open: the AGC search runs, but error_mv is 7.5 to 18.6 mV over the 20 samples
   * - R3
     - A passive minimum detector shifts with duty cycle by n Vt ln 2 against its always-on
       replica, so the swing settles 10 to 15% high
     - blocks pwd_10u
     - Active detector whose shift does not depend on duty cycle
     - channel at 10u prints swing_mv beside pwd_ns. Partly fixed: the detector is active, but the swing is 90 to 96 mV against an own Vsw of 78 to 83 mV
   * - R4
     - Q of the shunt TIA rises as the AGC lowers Rt, overshoot 14 to 39%
     - blocks tia_stability
     - AGC device across the gain-stage load on the same control
     - loops at 10u, 100u and 500u, every corner. Open: met at tt, 25.7% at ss_cold and 100 uA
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
     - tia_dc prints follower_ua at 500 uA (project row follower_current). Open: 390 uA at ss_cold, but 296 uA at ss_hot, just under the 300 uA that the project row asks at every corner
   * - R7
     - Real ss_cold levels leave the TIA load and AGC devices little headroom at the ripple
       trough
     - costs most of a margin
     - Levels redone from the kit, checked by .op at 1.62 and 1.57 V
     - headroom_tia at ss_cold, 1.62 and 1.57 V (project row tia_headroom). Fixed: 63 mV of margin at ss_cold and 1.57 V, in the whole channel
   * - R8
     - Limiter stages with plain diode loads sit near 0.65 V and leave the tails in triode at
       the ripple trough
     - costs most of a margin
     - res_high_po bleed beside each diode load, n-wells to source
     - limiter bench prints tail_margin_mv (project row limiter_tails). Fixed: 131 mV of margin at ss_cold and 1.57 V
   * - R9
     - SA1 offset over the chain gain is larger than budgeted, and the D2C decides in
       operation
     - costs most of a margin
     - SA and D2C offsets 6 mV rms or less, chain gain 40 dB or more
     - strongarm and d2c offset rows, limiter gain row. Fixed on nominal and mismatch runs: SA 2.0 mV rms, converter 3.8 mV rms, gain 40.5 dB or more
   * - R10
     - A DAC segment one unit short is passed by the yield row with about 94% chance
     - blocks the faults check
     - Model fault is bit 6 at half weight, one-unit slips go to the DAC's own DNL row
     - Not built yet: the model, the yield bench and the faults on them are on the pending
       list
   * - R11
     - The search starts 1 us after the supply ramp, so a slow bias moves the LSB during the
       first decisions
     - minor
     - Start-up limit 0.5 us, 100 ns ramp added
     - startup at 100n and 100u, -40 and 125 C. Open: the loop does not wind up, but the swing settles 12 to 20% high, so agc_settle misses at every corner. There is no separate clamp on the gate; its travel is limited by the integrator's slew only1
   * - R12
     - CPU budget of the whole run
     - minor
     - Budget rebuilt, CPU time of each bench recorded
     - the note "CPU time of the benches". Open: the loop does not wind up, but the swing settles 12 to 20% high, so agc_settle misses at every corner. There is no separate clamp on the gate; its travel is limited by the integrator's slew only2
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
     - Not built yet: the layouts are on the pending list with this rule
