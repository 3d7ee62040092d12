# Raw-file reader

spicelib 1.6.4 was the first reader. It refuses ngspice's transient axis of type `time`, it cannot
read a file in which an XSPICE bridge repeats a current's name, and it was killed for lack of
memory on a 280 MB cycle raw file. `tools/fujel_measure.py` now reads the binary file with numpy,
checks the data length against the header's point count, and fails on a file that ends before the
deck's stop time. The two spicelib faults stay in `tests/test_measure.py` as expected failures.
