# Design failures

Each entry is a failure met while designing, its cause and the fix that stands in the sources now.

## Detector

- **The 5.8 GHz run read a rest current that was too low by 10%.** The rest current was averaged over
  the first 10 ps of the transient, which carried the displacement current of the sine's first slope
  through the gate capacitance. The carrier now starts after a quiet nanosecond, and the rest current is
  averaged over 0.2-1 ns.
- **The 2 MHz test carrier pulled down the shared gate bias and so moved the replica.** The bias node
  was decoupled by 1 pF for 5.8 GHz, which is 80 kOhm at 2 MHz, so the diode rectified the carrier
  that came back through the 50 kOhm gate resistor: at the -20 dBm level the bias node fell from 0.28 V
  to 0.03 V and VREP rose by 22 mV. The decoupling is now 4 pF, which keeps VREP within 0.5 mV at the
  -40 dBm level.
- **The 5.8 GHz average read 3% low with a 5 ps print step**, and its last two averages then differed by
  more than 1%. The run uses a 3 ps step, which is within 0.5% of a 2 ps run.
