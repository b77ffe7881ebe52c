# Inverter bench cases

`unsettled.txt` is a synthetic run written by hand for tests/test_inverter_bench.py: the input rises at
0.5 ns and falls at 5.55 ns, and the output rests at 0.1 V, outside the 1 % band of ground, when the
input falls.
