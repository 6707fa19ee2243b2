# Loops bench on the whole channel

## What failed
The loops bench fed the TIA pair and the AGC from ideal 20 uA sources and loaded each TIA output with a 4 kOhm, 30 fF estimate of the limiter input. No ideal source may stand between the IP's blocks, and the stability rows were then not judged on the real bias currents, which move by 0.67 to 1.5 times over the corners.

## Fix
The bench now includes benches/dc_rig.inc, the whole channel with its logic pins at DC and cal low, so the bias block, the limiter and the trim DAC (both from their extracted layouts) are real. The light steps are the same, but shorter: the -20% step comes at 2.2 us and the +20% step at 3.8 us, each judged over 8 periods of 200 ns, and the run ends at 5.4 us.

## Cost
The whole channel with the drawn core at a 50 ps step limit ran past its 30-minute limit on a shared machine at every corner of the first sign-off run of 8d7ad64, so that run gave no loops figure. The step limit is 0.25 ns now.
