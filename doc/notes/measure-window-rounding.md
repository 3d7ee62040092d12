# Regulation window one rounding error short

The first whole run of signoff/fujel_neg.toml gave no value for the three rows on the regulation
deck (nreg at tt with 5 uA, and its ten mismatch samples): `tools/cycle_post.py` stopped with
"windows from 2.4e-06 to 3.4e-06 s lie outside the run". The deck's window was exactly one
microsecond, and 3.4e-6 less 2.4e-6, with the numbers as the deck parser builds them, comes out a
rounding error below 1e-6, which `window_means` took for a span shorter than its window.

`window_means` now accepts a span short of the window by one part in 1e9 and clips the last window
to the span's end. The case has its own lines in the measurement tests (a span of 0.7 to 1.7 us,
whose difference is below 1e-6 in floating point, gives its one window, and 0.7 to 1.6 us still
fails).
