Design review findings
======================

The plan was reviewed before design work by reading and hand calculation, and a second
reading added three cases (S1 to S3). Each finding is listed with the run or test that covers
it and where it stands in this first cut. A status of *open* means the case is still listed in
signoff/pending with its measured figure.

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
     - channel at 500u, every corner (agc_settle_us); loops (agc_overshoot_pct). STATUS_R1
   * - R2
     - TIA pair and detector offsets put the threshold beside the real midpoint by about
       1.5 mV rms, hidden by a threshold error taken against the dummy
     - blocks threshold_error
     - 6-bit AGC search at dark with Vsw off through SA2, error_mv taken against the sample's
       own dark and '1' levels
     - threshold bench, 20 samples at ss_cold, prints dark_offset_mv beside error_mv. STATUS_R2
   * - R3
     - A passive minimum detector shifts with duty cycle by n Vt ln 2 against its always-on
       replica, so the swing settles 10 to 15% high
     - blocks pwd_10u
     - Active detector whose shift does not depend on duty cycle
     - channel at 10u prints swing_mv beside pwd_ns. STATUS_R3
   * - R4
     - Q of the shunt TIA rises as the AGC lowers Rt, overshoot 14 to 39%
     - blocks tia_stability
     - AGC device across the gain-stage load on the same control
     - loops at 10u, 100u and 500u, every corner. STATUS_R4
   * - R5
     - At 10 uA the wide AGC device is below threshold, half swing falls at 0.3 of the peak
       current and every '1' widens by 1 to 1.4 ns
     - blocks pwd_10u
     - Linear low-range branch, wide device sequenced off below about 50 uA
     - tia_dc prints half_share (project row half_swing_share). STATUS_R5
   * - R6
     - Constant-gm follower sinks fall to half at ss_cold and the follower cuts off in a 500 uA
       '1'
     - blocks function at ss_cold
     - Follower sinks from Vx over res_high_po, 0.3 mA kept at the 500 uA peak at ss_cold
     - tia_dc prints follower_ua at 500 uA (project row follower_current). STATUS_R6
   * - R7
     - Real ss_cold levels leave the TIA load and AGC devices little headroom at the ripple
       trough
     - costs most of a margin
     - Levels redone from the kit, checked by .op at 1.62 and 1.57 V
     - headroom_tia at ss_cold, 1.62 and 1.57 V (project row tia_headroom). STATUS_R7
   * - R8
     - Limiter stages with plain diode loads sit near 0.65 V and leave the tails in triode at
       the ripple trough
     - costs most of a margin
     - res_high_po bleed beside each diode load, n-wells to source
     - limiter bench prints tail_margin_mv (project row limiter_tails). STATUS_R8
   * - R9
     - SA1 offset over the chain gain is larger than budgeted, and the D2C decides in
       operation
     - costs most of a margin
     - SA and D2C offsets 6 mV rms or less, chain gain 40 dB or more
     - strongarm and d2c offset rows, limiter gain row. STATUS_R9
   * - R10
     - A DAC segment one unit short is passed by the yield row with about 94% chance
     - blocks the faults check
     - Model fault is bit 6 at half weight, one-unit slips go to the DAC's own DNL row
     - not built yet: the model, the yield bench and the faults on them are listed in
       signoff/pending
   * - R11
     - The search starts 1 us after the supply ramp, so a slow bias moves the LSB during the
       first decisions
     - minor
     - Start-up limit 0.5 us, 100 ns ramp added
     - startup at 100n and 100u, -40 and 125 C. STATUS_R11
   * - R12
     - CPU budget of the whole run
     - minor
     - Budget rebuilt, CPU time of each bench recorded
     - doc/notes/cpu-time.md. STATUS_R12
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
       STATUS_S2
   * - S3
     - pwd_10u can pass on schematics that carry no layout parasitics
     - blocks pwd_10u
     - Once the limiter, trim DAC and StrongARM are drawn, the channel, ripple and threshold
       decks take their extracted netlists and fail if one is missing
     - not built yet: layout is listed in signoff/pending with this rule
