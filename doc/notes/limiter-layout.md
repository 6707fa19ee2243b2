# Limiter layout

The limiter is drawn by layout/limiter.py, which places the kit's devices by hand with klayout.db and writes build/gds/limiter.gds (top cell `limiter`). `make build/gds/limiter.gds` builds it.

## Floorplan

The block is 122 um by 40 um (4869 um2 from LVS) and is read left to right in signal order.

- The top row is one n-well at vdd. It holds the bias diode and the five tails, every one built from the same pfet_01v8 finger (W 5 um, L 0.5 um), so the mirror ratios are finger counts (2, 35, 22, 22, 22, 22). An n-tap sits between every two devices, which keeps every p-diffusion within 15 um of a tie. ibp runs along the gate contacts of the whole row.
- Each pair sits below its own tail in an n-well of its own, tied to the pair's source (s1 to s5) by a tap inside the well.
- The first pair is one row of 16 fingers (W 9 um) in units of two, ABBA ABBA, with a dummy at each end. The dummies have gate and outer diffusion on s1, so LVS drops them. The later pairs are ABBA in units of two fingers with end dummies as well. The A gates are contacted on top and the B gates at the bottom, and the source and both drains are strapped on met2 across the row.
- The two Rt legs lie side by side, left of stage 1, with their inj ends on top.
- The vss rail (met1 over a p-tap strip) runs under the pairs. The NMOS clamps sit just above it, under the output lines.
- Each bleed resistor is two segments in series, and the four segments of a stage are interdigitated (A B A B) below the rail. The output lines (met3) come down from the drain straps to the clamps and the first segments, and the second segments go up to the rail.

## Ports

| port | layer | place |
|---|---|---|
| vdd | met2 | strap across the tail row |
| vss | met1 | rail under the pairs |
| ibp | met1 | gate strap of the tail row |
| in_t, in_d | met1 | lower heads of Rt_p and Rt_n |
| inj_p | met1 | upper head of Rt_p |
| inj_n | met3 | upper head of Rt_n |
| out_p, out_n | met3 | output lines of stage 5, at the bleed heads |

## Schematic changes

The schematic follows the drawing. Its estimated wire capacitors are gone, every MOSFET carries nf and junction areas for the drawn fingers, and each bleed is two segments (see the comment in spice/limiter.spice). No W or L of a device changed.

## Sign-off figures

From `signoff run signoff/limiter.toml` (extracted netlist, benches/limiter_block.sp), with the schematic from `signoff sim signoff/limiter.toml limiter_block --schematic`:

| corner | gain, extracted (dB) | gain, schematic (dB) |
|---|---|---|
| tt | 43.20 | 43.20 |
| ss_hot | 40.14 | 40.06 |
| ff_cold | 43.40 | 43.41 |

The row needs 40 dB. ss_hot is the gain corner, because the clamps conduct most at 125 C, and ss_cold gives 55 dB. DRC is clean in KLayout and Magic, LVS matches 48 devices and 9 ports, and the extracted netlist holds 215 devices (125 pfet_01v8, 58 pfet_01v8_lvt with 10 dummies, 10 nfet_01v8_lvt, 22 res_high_po) and 414 fF of wiring. One extracted bench run takes 4 to 5 CPU seconds at tt and ss_hot and 20 s at ff_cold.

The planted fault tests/faults/limiter_input_length.patch draws Mp1b at L 0.5 um, and LVS reports it.
