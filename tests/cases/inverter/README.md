# Inverter bench cases

`unsettled.txt` is a synthetic run written for tests/test_inverter_bench.py: the input rises at
0.5 ns and falls at 5.55 ns, and the output rests at 0.1 V, outside the 1 % band of ground, when the
input falls.

The runs at the edge of the band are not kept as files. `write_run` in the test writes each one as
it runs, at 1.8 V and 1.2 V, with the output 0.9 % and 1.1 % of the supply off its rail at one of
the three points the bench checks (before the rising edge, before the falling edge and at the end
of the cycle). The same helper writes the runs that end short of their stop or run past it.

`wide_inverter.spice` is an inverter of 1.0 um nfet_01v8 and 2.0 um pfet_01v8 with no drain or source
areas, written for this test. "Power: Dynamic, Short-Circuit and Leakage" does not give the sizes of its unit
inverter; of three sizes tried on the bench (0.42/0.895, 0.65/1.0 and 1.0/2.0 um), this one gave all
six of its published energies within 0.5 %.
