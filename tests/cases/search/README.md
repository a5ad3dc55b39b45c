# Recorded latch searches

These files are generated. They come from the characterisation run of kapri_hqlat_1 that made the Liberty files committed with them, at the typical corner on the extracted netlist. Its min_pulse_width_rise deck is the text that `search.deck` writes now, so the tests replay it with the table from `search.TABLES`, and its `results.json` lists the same late and kicked nets for every run as the replay of these files.

`shorten.py` cut the recordings down to about 60 kB:

- `min_pulse_width_rise/` holds ngspice's output without the operating-point listings, and every run of the table. A run keeps the samples that a straight line cannot stand for within 100 mV, the samples either side of the first 50% crossings of D and CLK, and, where a net's verdict would otherwise change, the samples that decide it.
- `settling/` holds two runs kept within 5 mV, every net with its deciding samples.

| Run | Separation | What it shows |
|-----|------------|---------------|
| `min_pulse_width_rise_run_0_7` | 678.75 ps | passes with every storage node following, and qn dips 14.7% of the swing after it arrives |
| `hold_falling_fall_run_0_7` | -73.44 ps | Q holds, but n8 falls back 27.8% of the swing before it recovers, past `constraint.NODE_FALLBACK`, while qn dips 20.9% and passes |

A run file has the time in ps and then one column a vector in mV, in the order of the `.save` line of the deck. The tests write each run back out in ngspice's wrdata layout before they judge it.

To make them again, we point `B` at the kapri_hqlat_1 folder of a characterisation build (`build/characterise` after `make lib`):

```
B=build/characterise/typ_1p20V_25C/kapri_hqlat_1
PYTHONPATH=. python3 tests/cases/search/shorten.py $B/min_pulse_width_rise tests/cases/search/min_pulse_width_rise
PYTHONPATH=. python3 tests/cases/search/shorten.py $B/min_pulse_width_rise tests/cases/search/settling run_0_7
PYTHONPATH=. python3 tests/cases/search/shorten.py $B/hold_falling_fall tests/cases/search/settling run_0_7
```

The old files must be removed first, because the settling runs are named after their table and run. A fresh run need not repeat these separations, so the expected values in `tests/test_search.py` must be checked after the files are replaced.
