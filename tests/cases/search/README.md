# Recorded latch searches

These files are generated. They come from one characterisation run of kapri_hqlat_1 at the typical corner on the extracted netlist. That run used an earlier search window, earlier ngspice options and wider bounds (3 ns to 20 ps for the pulse width, 0.5 ns to -2.5 ns for hold), so its deck text differs from what `search.deck` writes now. The tests replay it with the bounds it ran with.

`shorten.py` cut the recordings down to a few tens of kB:

- `min_pulse_width_rise/` holds ngspice's output without the operating-point listings, and every run of the table. A run keeps the samples that a straight line cannot stand for within 100 mV, the samples either side of the first 50% crossings of D and CLK, and, where a net's verdict would otherwise change, the samples that decide it.
- `settling/` holds two runs kept within 5 mV, every net with its deciding samples. `min_pulse_width_rise_run_0_6` passes with every storage node following. `hold_falling_fall_run_3_5` keeps Q but qn falls back 50.1% of the swing before it recovers.

A run file has the time in ps and then one column a vector in mV, in the order of the `.save` line of the deck. The tests write each run back out in ngspice's wrdata layout before they judge it.

To make them again from a fresh `make lib`:

```
B=build/characterise/typ_1p20V_25C/kapri_hqlat_1
PYTHONPATH=. python3 tests/cases/search/shorten.py $B/min_pulse_width_rise tests/cases/search/min_pulse_width_rise
PYTHONPATH=. python3 tests/cases/search/shorten.py $B/min_pulse_width_rise tests/cases/search/settling run_0_6
PYTHONPATH=. python3 tests/cases/search/shorten.py $B/hold_falling_fall tests/cases/search/settling run_3_5
```

A fresh run need not repeat these separations, so the expected values in `tests/test_search.py` must be checked after the files are replaced.
