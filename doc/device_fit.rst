Device fit
==========

The closed forms describe each driver's output stage with a current law whose parameters come from ngspice sweeps of the kit's own device models. ``ebbxt fit`` sweeps the output-stage transistors of the core drivers and of the input pad's core-side inverter, fits a strong-inversion law and the reference paper's sub-threshold law to each, and writes the parameters to ``build/fit/CORNER.json``. Every fit reports its error on bias points that it never used.

Devices
-------

The devices are those whose drain is the cell's output pin, followed down the kit netlist's hierarchy. Their width, length and finger count are read from the netlist.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - model
     - w (um)
     - l (nm)
     - fingers
   * - sg13g2_inv_4
     - XN0, XP0
     - sg13_lv_nmos, sg13_lv_pmos
     - 2.96, 4.48
     - 130
     - 4
   * - sg13g2_inv_8
     - XN0, XP0
     - sg13_lv_nmos, sg13_lv_pmos
     - 5.92, 8.96
     - 130
     - 8
   * - sg13g2_IOPadIn
     - Xleveldown.Xn_lvinv, Xleveldown.Xp_lvinv
     - sg13_lv_nmos, sg13_lv_pmos
     - 2.75, 4.75
     - 130
     - 1

Sweeps
------

Each device and corner is one deck from the template ``ebbxt/decks/sweep.sp``, with source and bulk at 0 V and the gate and drain driven by sources. A PMOS device is biased with negative voltages, and every fit takes magnitudes, so one law serves both polarities. The deck holds twelve DC sweeps of 121 points from 0 V to the supply V, written into one raw file:

.. list-table::
   :header-rows: 1

   * - sweep
     - held at
   * - drain current against gate voltage
     - drain voltages Ut, 2 Ut, 3 Ut, V/4, V/2, 3V/4 and V
   * - drain current against drain voltage
     - gate voltages V/3, V/2, 2V/3, 5V/6 and V

Ut is kT/q at the corner's temperature. The point at zero drain voltage of each drain sweep carries no current and is left out. A raw file with another count of sweeps or points, a bias of the wrong sign, or a drain current that flows the wrong way is an error.

Models
------

With Vov = Vgs - VT, the strong-inversion law is the alpha-power law with channel-length modulation, and its region boundary is Vds = Vov, as the closed forms use it:

.. list-table::
   :header-rows: 1

   * - region
     - drain current
   * - saturation, Vds >= Vov
     - K Vov^alpha (1 + lambda Vds)
   * - linear, Vds < Vov
     - K Vov^alpha (1 + lambda Vds) (2 - x) x, with x = Vds / Vov

It is fitted on the points with Vgs above VT + 0.1 V. The window depends on VT, so the fit starts from the smallest gate voltage that carries 1% of the largest current, refits with the window of each fitted VT, and stops when the window no longer changes (at most ten passes).

The sub-threshold law is the reference paper's, with a single region boundary at 4 Ut so that no band of drain voltage is left without a model:

.. list-table::
   :header-rows: 1

   * - region
     - drain current
     - fitted on
   * - sub-saturation, Vds >= 4 Ut
     - B exp((Vgs - VT) / (eta Ut))
     - B and eta, on the points with Vgs below VT - 0.05 V and Vds >= 4 Ut
   * - sub-linear, Vds < 4 Ut
     - gamma Vds exp((Vgs - VT) / (eta Ut))
     - gamma with eta held, on the points with Vgs below VT - 0.05 V and 0 < Vds < 4 Ut

VT is the strong-inversion VT of the same device and corner. B is the current at Vgs = VT and gamma the sub-linear conductance there.

Every third bias point (the third, sixth and so on, in the order of the sweeps) is never used by any fit. Each fit reports its error on those points inside its own window: their count, and the median and largest absolute relative error. The fits use SciPy's ``least_squares`` with fixed starting points, with relative residuals for the strong-inversion law and residuals of the logarithm for the sub-threshold law. A fit that does not converge, or whose parameter ends at one of its bounds, stops the command with a message that names the device and corner. The bounds (VT 0.05 V to 1.2 V, alpha 0.5 to 3, lambda 0 to 3 /V, eta 1 to 3, and wide positive ranges for K, B and gamma) lie far outside the kit's devices, so reaching one means that the fit failed.

Corners
-------

The Liberty corners (typ, slow and fast) are swept at their own supply and temperature. The sub-threshold study corner, subvt, is swept at tt, 25 C and a supply of 0.3 V, which the command checks against the VT fitted at typ for every device (the smallest is 0.395 V). Its sweeps hold no point of strong inversion, so only the sub-threshold law is fitted there, with the VT of the typical fit.

Results
-------

The figures below are from ``build/fit/CORNER.json`` of the CI run on a clean clone of revision ``5f66aa0``. In the largest-error columns each entry is the worst single held-out point of its window.

.. list-table:: Strong-inversion fit
   :header-rows: 1

   * - corner
     - device
     - VT (V)
     - K (mA/V^alpha)
     - alpha
     - lambda (1/V)
     - unseen error, median / largest, % (points)
   * - typ
     - sg13g2_inv_4 XP0
     - 0.398
     - 1.292
     - 2.05
     - 0.200
     - 8.0 / 43.4 (326)
   * - typ
     - sg13g2_inv_4 XN0
     - 0.434
     - 2.126
     - 2.15
     - 0.049
     - 11.0 / 41.3 (316)
   * - typ
     - sg13g2_inv_8 XN0
     - 0.434
     - 4.252
     - 2.15
     - 0.049
     - 11.0 / 41.3 (316)
   * - typ
     - sg13g2_inv_8 XP0
     - 0.398
     - 2.585
     - 2.05
     - 0.200
     - 8.0 / 43.4 (326)
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 0.428
     - 2.201
     - 2.09
     - 0.022
     - 10.8 / 51.1 (319)
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 0.395
     - 1.299
     - 2.02
     - 0.220
     - 8.1 / 42.2 (326)
   * - slow
     - sg13g2_inv_4 XP0
     - 0.369
     - 0.996
     - 2.15
     - 0.190
     - 8.0 / 40.2 (319)
   * - slow
     - sg13g2_inv_4 XN0
     - 0.392
     - 1.491
     - 2.29
     - 0.102
     - 12.2 / 48.3 (314)
   * - slow
     - sg13g2_inv_8 XN0
     - 0.392
     - 2.981
     - 2.29
     - 0.102
     - 12.2 / 48.3 (314)
   * - slow
     - sg13g2_inv_8 XP0
     - 0.369
     - 1.992
     - 2.15
     - 0.190
     - 8.0 / 40.2 (319)
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 0.386
     - 1.544
     - 2.20
     - 0.060
     - 11.9 / 47.4 (314)
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 0.368
     - 0.990
     - 2.11
     - 0.202
     - 8.3 / 39.8 (319)
   * - fast
     - sg13g2_inv_4 XP0
     - 0.385
     - 1.710
     - 2.03
     - 0.142
     - 8.0 / 37.5 (337)
   * - fast
     - sg13g2_inv_4 XN0
     - 0.444
     - 2.551
     - 2.02
     - 0.044
     - 9.5 / 46.7 (326)
   * - fast
     - sg13g2_inv_8 XN0
     - 0.444
     - 5.101
     - 2.02
     - 0.044
     - 9.5 / 46.7 (326)
   * - fast
     - sg13g2_inv_8 XP0
     - 0.385
     - 3.421
     - 2.03
     - 0.142
     - 8.0 / 37.5 (337)
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 0.441
     - 2.617
     - 1.97
     - 0.024
     - 8.8 / 44.9 (326)
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 0.381
     - 1.720
     - 2.02
     - 0.167
     - 7.9 / 46.7 (340)

.. list-table:: Sub-threshold fit
   :header-rows: 1

   * - corner
     - device
     - B (uA)
     - eta
     - gamma (uA/V)
     - unseen error above 4 Ut, median / largest, % (points)
     - unseen error below 4 Ut, median / largest, % (points)
   * - typ
     - sg13g2_inv_4 XP0
     - 3.58
     - 1.498
     - 29.5
     - 16.6 / 56.2 (46)
     - 25.8 / 35.9 (35)
   * - typ
     - sg13g2_inv_4 XN0
     - 6.18
     - 1.416
     - 35.0
     - 26.6 / 83.2 (52)
     - 23.8 / 39.8 (39)
   * - typ
     - sg13g2_inv_8 XN0
     - 12.34
     - 1.416
     - 70.1
     - 26.6 / 83.1 (52)
     - 23.2 / 40.0 (39)
   * - typ
     - sg13g2_inv_8 XP0
     - 7.17
     - 1.498
     - 59.0
     - 16.6 / 56.2 (46)
     - 25.8 / 35.9 (35)
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 8.18
     - 1.403
     - 43.7
     - 21.7 / 83.6 (50)
     - 23.1 / 41.4 (38)
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 3.75
     - 1.456
     - 30.3
     - 17.3 / 59.1 (46)
     - 26.2 / 36.9 (35)
   * - slow
     - sg13g2_inv_4 XP0
     - 2.14
     - 1.411
     - 16.0
     - 24.3 / 46.7 (48)
     - 27.1 / 40.3 (36)
   * - slow
     - sg13g2_inv_4 XN0
     - 2.50
     - 1.274
     - 13.5
     - 18.5 / 67.1 (50)
     - 23.8 / 40.8 (38)
   * - slow
     - sg13g2_inv_8 XN0
     - 5.00
     - 1.274
     - 27.1
     - 18.5 / 67.1 (50)
     - 23.8 / 40.8 (38)
   * - slow
     - sg13g2_inv_8 XP0
     - 4.28
     - 1.411
     - 31.9
     - 24.3 / 46.7 (48)
     - 27.1 / 40.3 (36)
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 3.50
     - 1.260
     - 17.9
     - 19.3 / 72.7 (50)
     - 23.6 / 41.2 (38)
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 2.34
     - 1.390
     - 17.2
     - 24.8 / 48.8 (48)
     - 27.2 / 41.0 (36)
   * - fast
     - sg13g2_inv_4 XP0
     - 4.55
     - 1.682
     - 37.9
     - 22.3 / 75.0 (41)
     - 24.2 / 32.9 (31)
   * - fast
     - sg13g2_inv_4 XN0
     - 16.67
     - 1.544
     - 99.5
     - 29.7 / 96.1 (48)
     - 25.1 / 33.8 (36)
   * - fast
     - sg13g2_inv_8 XN0
     - 33.23
     - 1.545
     - 198.8
     - 29.6 / 95.7 (48)
     - 24.8 / 33.9 (36)
   * - fast
     - sg13g2_inv_8 XP0
     - 9.10
     - 1.682
     - 75.8
     - 22.3 / 75.0 (41)
     - 24.4 / 33.0 (31)
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 22.18
     - 1.528
     - 123.6
     - 27.0 / 109.4 (48)
     - 25.2 / 35.5 (36)
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 4.39
     - 1.617
     - 35.2
     - 25.4 / 81.4 (41)
     - 24.7 / 33.5 (31)
   * - subvt
     - sg13g2_inv_4 XP0
     - 2.06
     - 1.503
     - 27.5
     - 6.3 / 15.0 (251)
     - 26.6 / 59.7 (231)
   * - subvt
     - sg13g2_inv_4 XN0
     - 2.70
     - 1.435
     - 30.8
     - 13.2 / 29.2 (251)
     - 25.4 / 54.5 (231)
   * - subvt
     - sg13g2_inv_8 XN0
     - 5.41
     - 1.435
     - 61.6
     - 13.2 / 29.2 (251)
     - 25.4 / 54.5 (231)
   * - subvt
     - sg13g2_inv_8 XP0
     - 4.13
     - 1.503
     - 55.1
     - 6.3 / 15.0 (251)
     - 26.6 / 59.8 (231)
   * - subvt
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 3.46
     - 1.420
     - 38.5
     - 14.6 / 31.2 (251)
     - 25.0 / 53.3 (231)
   * - subvt
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 2.11
     - 1.460
     - 28.3
     - 6.6 / 15.3 (251)
     - 27.1 / 60.5 (231)

sg13g2_inv_8 has twice the fingers of sg13g2_inv_4 at the same finger width, and its fitted K, B and gamma are twice those of sg13g2_inv_4 at equal VT, alpha, lambda and eta.

Both laws leave errors of the size the table shows, although every fit converged inside its bounds. The fitted alpha lies near 2 for every device. The window starts 0.1 V above VT, where the device is still in moderate inversion, and the relative residuals weigh those points as much as the points near the supply. For sg13g2_inv_4 at typ, the five worst held-out points of the strong-inversion fit lie within 0.17 V of the window's lower edge (a check of that one cell, run while this document was written). The sub-threshold law holds no dependence on drain voltage, while the kit's devices do: in the typical sweep of sg13g2_inv_4's NMOS at Vgs = 0.2 V the current rises from 5.7 nA at Vds = 0.3 V to 15.2 nA at 1.2 V (a run of ``sweep.sweep_run`` at the same revision). The law's error above 4 Ut therefore grows with the span of drain voltage: at the 0.3 V study supply it is 6% to 15% in the median, and at the Liberty corners, whose sweeps reach 1.08 V to 1.32 V, 17% to 30%. Below 4 Ut the linear law stands in for 1 - exp(-Vds/Ut), which it meets only near zero, and its error is about 25% in the median at every corner.

Limitations
-----------

Only the lv devices of the drivers named above are fitted. The hv devices of the output pads' last stage are not fitted yet and stand in ``signoff/pending``. The fit's errors are reported, not bounded. The closed forms built on these laws are judged against the direct runs, which is where the laws' errors will show.
