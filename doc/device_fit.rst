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

With Vov = Vgs - VT, the strong-inversion law is the alpha-power law of Sakurai and Newton with channel-length modulation. Its region boundary is Vds = Vdsat = Pv Vov^(alpha/2), Sakurai and Newton's saturation voltage:

.. list-table::
   :header-rows: 1

   * - region
     - drain current
   * - saturation, Vds >= Vdsat
     - K Vov^alpha (1 + lambda Vds)
   * - linear, Vds < Vdsat
     - K Vov^alpha (1 + lambda Vds) (2 - x) x, with x = Vds / Vdsat

The kit's devices saturate well below Vov. In a dense DC grid of sg13g2_inv_4's devices at typ, run while this change was made, the NMOS saturated at about 0.35 V to 0.41 V at Vgs = 1.2 V instead of at Vov = 0.77 V, and a law with its boundary at Vov overestimated the saturation current by about 10% and underestimated the current at low Vds by 20%. With Vdsat fitted on that grid, the median relative error fell from about 11% to 3.8%, with Pv about 0.54 V^(1-alpha/2) and lambda about 0.77 /V for the NMOS and 0.60 V^(1-alpha/2) and 0.87 /V for the PMOS. With Pv = 1 and alpha = 2, Vdsat equals Vov and the law is the square law.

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

Every third bias point (the third, sixth and so on, in the order of the sweeps) is never used by any fit. Each fit reports its error on those points inside its own window: their count, and the median and largest absolute relative error. The fits use SciPy's ``least_squares`` with fixed starting points and residuals of the logarithm for the sub-threshold law. The strong-inversion law is fitted in each window pass with relative residuals first, and then again from that result with each residual divided by the square root of the point's current times the window's largest current. Relative residuals alone let the moderate-inversion points near the window's lower edge weigh as much as the points near the supply, which carry the current that switches a line. With the second step, ``ebbxt closed-form-check`` on the sample missed 24 of 96 cases instead of 30 (runs of revision ``ff96cd0`` and of the next revision, which added the step). A fit that does not converge, or whose parameter ends at one of its bounds, stops the command with a message that names the device and corner. The bounds lie far outside the kit's devices, so reaching one means that the fit failed:

.. list-table::
   :header-rows: 1

   * - parameter
     - law
     - unit
     - lower bound
     - upper bound
     - start
   * - VT
     - strong inversion
     - V
     - 0.05
     - 1.2
     - smallest Vgs carrying 1% of the largest current
   * - K
     - strong inversion
     - A/V^alpha
     - 1e-9
     - 100
     - from the data with the other starts
   * - alpha
     - strong inversion
     - none
     - 0.5
     - 3
     - 1.5
   * - lambda
     - strong inversion
     - 1/V
     - 0
     - 3
     - 0.1
   * - Pv
     - strong inversion
     - V^(1-alpha/2)
     - 0.05
     - 5
     - 1
   * - B
     - sub-threshold
     - A
     - 1e-20
     - 1
     - from the data with eta at its start
   * - eta
     - sub-threshold
     - none
     - 1
     - 3
     - 1.5
   * - gamma
     - sub-threshold
     - A/V
     - 1e-20
     - 100
     - from the data with the fitted eta

Corners
-------

The Liberty corners (typ, slow and fast) are swept at their own supply and temperature. The sub-threshold study corner, subvt, is swept at tt, 25 C and a supply of 0.3 V, which the command checks against the VT fitted at typ for every device. Its sweeps hold no point of strong inversion, so only the sub-threshold law is fitted there, with the VT of the typical fit.

Results
-------

The tables give the figures from ``build/fit/CORNER.json`` of the CI run on a clean clone of revision ``ff96cd0``. In the largest-error columns each entry is the worst single held-out point of its window. The sub-threshold fit takes its VT from the strong-inversion fit, so its figures follow the law as well. The earlier law, whose region boundary was Vds = Vov, left a held-out median error of 7.9% to 12.2% in strong inversion at the Liberty corners (the CI run on a clean clone of revision ``5f66aa0``).

.. list-table:: Strong-inversion fit
   :header-rows: 1

   * - corner
     - device
     - VT (V)
     - K (mA/V^alpha)
     - alpha
     - lambda (1/V)
     - Pv (V^(1-alpha/2))
     - unseen error, median / largest, % (points)
   * - typ
     - sg13g2_inv_4 XP0
     - 0.431
     - 0.828
     - 1.76
     - 0.802
     - 0.617
     - 4.1 / 22.9 (316)
   * - typ
     - sg13g2_inv_4 XN0
     - 0.449
     - 1.173
     - 1.93
     - 0.834
     - 0.523
     - 6.3 / 45.1 (314)
   * - typ
     - sg13g2_inv_8 XN0
     - 0.449
     - 2.347
     - 1.93
     - 0.834
     - 0.523
     - 6.3 / 45.1 (314)
   * - typ
     - sg13g2_inv_8 XP0
     - 0.431
     - 1.656
     - 1.76
     - 0.802
     - 0.617
     - 4.1 / 22.9 (316)
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 0.451
     - 1.283
     - 1.84
     - 0.675
     - 0.543
     - 5.4 / 40.7 (312)
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 0.432
     - 0.832
     - 1.71
     - 0.828
     - 0.615
     - 4.1 / 22.5 (316)
   * - slow
     - sg13g2_inv_4 XP0
     - 0.369
     - 0.580
     - 2.04
     - 1.006
     - 0.582
     - 4.8 / 32.5 (319)
   * - slow
     - sg13g2_inv_4 XN0
     - 0.392
     - 0.689
     - 2.13
     - 1.352
     - 0.440
     - 8.7 / 62.1 (314)
   * - slow
     - sg13g2_inv_8 XN0
     - 0.392
     - 1.378
     - 2.13
     - 1.352
     - 0.440
     - 8.7 / 62.1 (314)
   * - slow
     - sg13g2_inv_8 XP0
     - 0.369
     - 1.160
     - 2.04
     - 1.006
     - 0.582
     - 4.8 / 32.5 (319)
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 0.392
     - 0.748
     - 2.00
     - 1.144
     - 0.455
     - 8.6 / 56.5 (314)
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 0.377
     - 0.576
     - 1.94
     - 1.016
     - 0.573
     - 4.9 / 30.6 (316)
   * - fast
     - sg13g2_inv_4 XP0
     - 0.442
     - 1.172
     - 1.66
     - 0.647
     - 0.642
     - 3.3 / 27.5 (326)
   * - fast
     - sg13g2_inv_4 XN0
     - 0.480
     - 1.645
     - 1.74
     - 0.558
     - 0.595
     - 4.1 / 27.7 (319)
   * - fast
     - sg13g2_inv_8 XN0
     - 0.480
     - 3.291
     - 1.74
     - 0.558
     - 0.595
     - 4.1 / 27.7 (319)
   * - fast
     - sg13g2_inv_8 XP0
     - 0.442
     - 2.343
     - 1.66
     - 0.647
     - 0.642
     - 3.3 / 27.5 (326)
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 0.479
     - 1.763
     - 1.68
     - 0.459
     - 0.616
     - 3.8 / 26.5 (319)
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 0.436
     - 1.169
     - 1.65
     - 0.686
     - 0.639
     - 3.1 / 24.6 (328)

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
     - 8.44
     - 1.500
     - 68.9
     - 24.5 / 62.5 (52)
     - 26.7 / 37.8 (39)
   * - typ
     - sg13g2_inv_4 XN0
     - 9.18
     - 1.419
     - 52.3
     - 21.4 / 80.6 (53)
     - 24.3 / 43.2 (40)
   * - typ
     - sg13g2_inv_8 XN0
     - 18.35
     - 1.419
     - 104.7
     - 21.4 / 80.5 (53)
     - 23.6 / 43.4 (40)
   * - typ
     - sg13g2_inv_8 XP0
     - 16.89
     - 1.500
     - 137.8
     - 24.5 / 62.5 (52)
     - 26.7 / 37.8 (39)
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 12.11
     - 1.439
     - 67.1
     - 30.7 / 168.1 (91)
     - 24.6 / 35.5 (44)
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 9.90
     - 1.458
     - 79.2
     - 25.4 / 66.7 (52)
     - 27.1 / 39.1 (39)
   * - slow
     - sg13g2_inv_4 XP0
     - 2.16
     - 1.411
     - 16.1
     - 24.3 / 46.7 (48)
     - 27.1 / 40.3 (36)
   * - slow
     - sg13g2_inv_4 XN0
     - 2.54
     - 1.273
     - 13.7
     - 24.7 / 69.6 (52)
     - 23.9 / 40.4 (39)
   * - slow
     - sg13g2_inv_8 XN0
     - 5.08
     - 1.273
     - 27.4
     - 24.7 / 69.6 (52)
     - 23.9 / 40.4 (39)
   * - slow
     - sg13g2_inv_8 XP0
     - 4.31
     - 1.411
     - 32.2
     - 24.3 / 46.7 (48)
     - 27.1 / 40.3 (36)
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 4.05
     - 1.259
     - 20.6
     - 25.8 / 76.4 (52)
     - 23.6 / 40.6 (39)
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 2.83
     - 1.390
     - 21.0
     - 24.7 / 48.8 (49)
     - 27.5 / 41.7 (37)
   * - fast
     - sg13g2_inv_4 XP0
     - 23.80
     - 1.686
     - 195.5
     - 28.3 / 88.1 (48)
     - 25.2 / 37.6 (36)
   * - fast
     - sg13g2_inv_4 XN0
     - 45.53
     - 1.564
     - 275.9
     - 28.6 / 111.6 (53)
     - 24.2 / 56.7 (40)
   * - fast
     - sg13g2_inv_8 XN0
     - 90.80
     - 1.565
     - 551.6
     - 28.6 / 111.2 (53)
     - 23.8 / 56.8 (40)
   * - fast
     - sg13g2_inv_8 XP0
     - 47.61
     - 1.686
     - 391.2
     - 28.3 / 88.1 (48)
     - 25.2 / 37.7 (36)
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 66.54
     - 1.544
     - 373.9
     - 30.3 / 140.7 (52)
     - 25.1 / 38.7 (39)
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 23.51
     - 1.620
     - 185.9
     - 29.4 / 95.0 (48)
     - 25.7 / 38.3 (36)
   * - subvt
     - sg13g2_inv_4 XP0
     - 4.91
     - 1.503
     - 65.5
     - 6.3 / 15.0 (251)
     - 26.6 / 59.7 (231)
   * - subvt
     - sg13g2_inv_4 XN0
     - 4.07
     - 1.435
     - 46.4
     - 13.2 / 29.2 (251)
     - 25.4 / 54.5 (231)
   * - subvt
     - sg13g2_inv_8 XN0
     - 8.14
     - 1.435
     - 92.8
     - 13.2 / 29.2 (251)
     - 25.4 / 54.5 (231)
   * - subvt
     - sg13g2_inv_8 XP0
     - 9.82
     - 1.503
     - 131.0
     - 6.3 / 15.0 (251)
     - 26.6 / 59.8 (231)
   * - subvt
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 6.39
     - 1.420
     - 71.1
     - 14.6 / 31.2 (251)
     - 25.0 / 53.3 (231)
   * - subvt
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 5.64
     - 1.460
     - 75.5
     - 6.6 / 15.3 (251)
     - 27.1 / 60.5 (231)

sg13g2_inv_8 has twice the fingers of sg13g2_inv_4 at the same finger width, and its fitted K, B and gamma are twice those of sg13g2_inv_4 at equal VT, alpha, lambda, Pv and eta.

Both laws leave errors of the size the tables show, although every fit converged inside its bounds. The fitted alpha lies near 2 for every device with the earlier law. For sg13g2_inv_4 at typ, the five worst held-out points of the strong-inversion fit lie within 0.17 V of the window's lower edge with the earlier law (a check of that one cell, run while this document was written). The factor (1 + lambda Vds) is linear, while the kit's saturated current rises ever more slowly with Vds, so the law overestimates the current of sg13g2_inv_4's NMOS at Vgs = Vds = 1.2 V at typ by 5.6% (from the sweeps of the CI run named above). The sub-threshold law holds no dependence on drain voltage, while the kit's devices do: in the typical sweep of sg13g2_inv_4's NMOS at Vgs = 0.2 V the current rises from 5.7 nA at Vds = 0.3 V to 15.2 nA at 1.2 V (a run of ``sweep.sweep_run`` at the same revision). The law's error above 4 Ut therefore grows with the span of drain voltage: at the 0.3 V study supply it is 6% to 15% in the median, and at the Liberty corners, whose sweeps reach 1.08 V to 1.32 V, 17% to 30% with the earlier law and 19% to 31% with the present one. Below 4 Ut the linear law stands in for 1 - exp(-Vds/Ut), which it meets only near zero, and its error is about 25% in the median at every corner.

Limitations
-----------

Only the lv devices of the drivers named above are fitted. The hv devices of the output pads' last stage are not fitted yet and stand in ``signoff/pending``. The fit's errors are reported, not bounded. The closed forms built on these laws are judged against the direct runs, which is where the laws' errors will show.
