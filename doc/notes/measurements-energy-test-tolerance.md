# Energy tests passed on wrong results

The first energy tests compared joules with `pytest.approx(0.7e-12, rel=1e-9)`. Because `approx` also allows an absolute error of 1e-12 by default, any result between about -0.3 and 1.7 pJ passed. A copy of `supply_energy` that took the power at the first sample instead of interpolating it at the window start (0.6475 pJ) passed all tests. The tests now compare picojoules with a relative tolerance, and that copy fails.
