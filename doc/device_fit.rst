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

Every third bias point (the third, sixth and so on, in the order of the sweeps) is never used by any fit. Each fit reports its error on those points inside its own window: their count, and the median and largest absolute relative error. The fits use SciPy's ``least_squares`` with fixed starting points and residuals of the logarithm for the sub-threshold law. The strong-inversion law is fitted in each window pass with relative residuals first, and then again from that result with each residual divided by the square root of the point's current times the window's largest current. Relative residuals alone let the moderate-inversion points near the window's lower edge weigh as much as the points near the supply, which carry the current that switches a line. With the second step, ``ebbxt closed-form-check`` on the sample missed 24 of 96 cases instead of 30 (runs of revisions ``ff96cd0`` and ``15dd0b9``). A fit that does not converge, or whose parameter ends at one of its bounds, stops the command with a message that names the device and corner. The bounds lie far outside the kit's devices, so reaching one means that the fit failed:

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

The tables give the figures from ``build/fit/CORNER.json`` of ``ebbxt run`` on a clean clone of revision ``15dd0b9``. In the largest-error columns each entry is the worst single held-out point of its window. The sub-threshold fit takes its VT from the strong-inversion fit, so its figures follow the law as well. The earlier law, whose region boundary was Vds = Vov, left a held-out median error of 7.9% to 12.2% in strong inversion at the Liberty corners (the CI run on a clean clone of revision ``5f66aa0``).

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
     - 0.908
     - 1.74
     - 0.582
     - 0.669
     - 2.7 / 29.8 (316)
   * - typ
     - sg13g2_inv_4 XN0
     - 0.460
     - 1.350
     - 1.84
     - 0.483
     - 0.557
     - 3.2 / 54.8 (309)
   * - typ
     - sg13g2_inv_8 XN0
     - 0.460
     - 2.700
     - 1.84
     - 0.483
     - 0.557
     - 3.2 / 54.8 (309)
   * - typ
     - sg13g2_inv_8 XP0
     - 0.431
     - 1.817
     - 1.74
     - 0.582
     - 0.669
     - 2.7 / 29.8 (316)
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 0.458
     - 1.429
     - 1.77
     - 0.410
     - 0.568
     - 3.2 / 53.3 (312)
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 0.431
     - 0.914
     - 1.70
     - 0.603
     - 0.667
     - 2.7 / 29.2 (316)
   * - slow
     - sg13g2_inv_4 XP0
     - 0.382
     - 0.661
     - 1.94
     - 0.661
     - 0.641
     - 3.0 / 38.1 (316)
   * - slow
     - sg13g2_inv_4 XN0
     - 0.409
     - 0.895
     - 2.00
     - 0.617
     - 0.519
     - 4.0 / 81.2 (309)
   * - slow
     - sg13g2_inv_8 XN0
     - 0.409
     - 1.789
     - 2.00
     - 0.617
     - 0.519
     - 4.0 / 81.2 (309)
   * - slow
     - sg13g2_inv_8 XP0
     - 0.382
     - 1.323
     - 1.94
     - 0.661
     - 0.641
     - 3.0 / 38.1 (316)
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 0.405
     - 0.938
     - 1.90
     - 0.533
     - 0.521
     - 3.7 / 72.8 (309)
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 0.387
     - 0.655
     - 1.86
     - 0.671
     - 0.630
     - 3.0 / 36.9 (314)
   * - fast
     - sg13g2_inv_4 XP0
     - 0.441
     - 1.251
     - 1.65
     - 0.507
     - 0.687
     - 2.4 / 27.3 (326)
   * - fast
     - sg13g2_inv_4 XN0
     - 0.488
     - 1.735
     - 1.68
     - 0.433
     - 0.610
     - 3.1 / 29.8 (316)
   * - fast
     - sg13g2_inv_8 XN0
     - 0.488
     - 3.469
     - 1.68
     - 0.433
     - 0.610
     - 3.1 / 29.8 (316)
   * - fast
     - sg13g2_inv_8 XP0
     - 0.441
     - 2.501
     - 1.65
     - 0.507
     - 0.687
     - 2.4 / 27.3 (326)
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 0.487
     - 1.846
     - 1.62
     - 0.360
     - 0.635
     - 3.0 / 25.4 (316)
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 0.437
     - 1.257
     - 1.63
     - 0.531
     - 0.688
     - 2.4 / 26.4 (328)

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
     - 8.409
     - 1.500
     - 68.61
     - 24.5 / 62.5 (52)
     - 26.7 / 37.8 (39)
   * - typ
     - sg13g2_inv_4 XN0
     - 10.66
     - 1.445
     - 62.2
     - 29.3 / 156.9 (93)
     - 25.4 / 35.4 (45)
   * - typ
     - sg13g2_inv_8 XN0
     - 21.3
     - 1.445
     - 124.6
     - 29.2 / 156.9 (93)
     - 25.6 / 34.0 (45)
   * - typ
     - sg13g2_inv_8 XP0
     - 16.82
     - 1.500
     - 137.2
     - 24.5 / 62.5 (52)
     - 26.7 / 37.8 (39)
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 14.72
     - 1.439
     - 81.52
     - 30.7 / 168.1 (91)
     - 24.6 / 35.5 (44)
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 9.755
     - 1.458
     - 78.02
     - 25.4 / 66.7 (52)
     - 27.1 / 39.1 (39)
   * - slow
     - sg13g2_inv_4 XP0
     - 2.85
     - 1.411
     - 21.39
     - 24.2 / 46.7 (49)
     - 27.2 / 41.0 (37)
   * - slow
     - sg13g2_inv_4 XN0
     - 3.665
     - 1.275
     - 19.81
     - 18.9 / 68.1 (53)
     - 24.2 / 41.7 (40)
   * - slow
     - sg13g2_inv_8 XN0
     - 7.33
     - 1.275
     - 39.62
     - 18.9 / 68.1 (53)
     - 24.2 / 41.7 (40)
   * - slow
     - sg13g2_inv_8 XP0
     - 5.701
     - 1.411
     - 42.78
     - 24.2 / 46.7 (49)
     - 27.2 / 41.0 (37)
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 5.362
     - 1.262
     - 27.39
     - 19.8 / 74.5 (53)
     - 24.1 / 42.6 (40)
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 3.543
     - 1.387
     - 26.21
     - 21.0 / 48.8 (50)
     - 26.8 / 41.4 (38)
   * - fast
     - sg13g2_inv_4 XP0
     - 23.54
     - 1.686
     - 193.3
     - 28.3 / 88.1 (48)
     - 25.2 / 37.6 (36)
   * - fast
     - sg13g2_inv_4 XN0
     - 58.74
     - 1.564
     - 356
     - 28.6 / 111.6 (53)
     - 24.2 / 56.7 (40)
   * - fast
     - sg13g2_inv_8 XN0
     - 117.1
     - 1.565
     - 711.6
     - 28.6 / 111.2 (53)
     - 23.8 / 56.8 (40)
   * - fast
     - sg13g2_inv_8 XP0
     - 47.07
     - 1.686
     - 386.8
     - 28.3 / 88.1 (48)
     - 25.2 / 37.7 (36)
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 80.95
     - 1.554
     - 459.8
     - 31.4 / 127.4 (53)
     - 23.4 / 61.7 (40)
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 24.33
     - 1.620
     - 192.5
     - 29.4 / 95.0 (48)
     - 25.7 / 38.3 (36)
   * - subvt
     - sg13g2_inv_4 XP0
     - 4.889
     - 1.503
     - 65.26
     - 6.3 / 15.0 (251)
     - 26.6 / 59.7 (231)
   * - subvt
     - sg13g2_inv_4 XN0
     - 5.549
     - 1.435
     - 63.26
     - 13.2 / 29.2 (251)
     - 25.4 / 54.5 (231)
   * - subvt
     - sg13g2_inv_8 XN0
     - 11.1
     - 1.435
     - 126.5
     - 13.2 / 29.2 (251)
     - 25.4 / 54.5 (231)
   * - subvt
     - sg13g2_inv_8 XP0
     - 9.776
     - 1.503
     - 130.5
     - 6.3 / 15.0 (251)
     - 26.6 / 59.8 (231)
   * - subvt
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 7.786
     - 1.420
     - 86.59
     - 14.6 / 31.2 (251)
     - 25.0 / 53.3 (231)
   * - subvt
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 5.557
     - 1.460
     - 74.35
     - 6.6 / 15.3 (251)
     - 27.1 / 60.5 (231)

sg13g2_inv_8 has twice the fingers of sg13g2_inv_4 at the same finger width, and its fitted K, B and gamma are twice those of sg13g2_inv_4 at equal VT, alpha, lambda, Pv and eta.

Both laws leave errors of the size the tables show, although every fit converged inside its bounds. The fitted alpha lies near 2 for every device with the earlier law. For sg13g2_inv_4 at typ, the five worst held-out points of the strong-inversion fit lie within 0.17 V of the window's lower edge with the earlier law (a check of that one cell, run while this document was written). The factor (1 + lambda Vds) is linear, while the kit's saturated current rises ever more slowly with Vds, so the law overestimates the current of sg13g2_inv_4's NMOS at Vgs = Vds = 1.2 V at typ by 5.6% (from the sweeps of the run named above). The sub-threshold law holds no dependence on drain voltage, while the kit's devices do: in the typical sweep of sg13g2_inv_4's NMOS at Vgs = 0.2 V the current rises from 5.7 nA at Vds = 0.3 V to 15.2 nA at 1.2 V (the typical sweeps of the run named above). The law's error above 4 Ut therefore grows with the span of drain voltage: at the 0.3 V study supply it is 6% to 15% in the median, and at the Liberty corners, whose sweeps reach 1.08 V to 1.32 V, 17% to 30% with the earlier law and 19% to 31% with the present one. Below 4 Ut the linear law stands in for 1 - exp(-Vds/Ut), which it meets only near zero, and its error is about 25% in the median at every corner.

Limitations
-----------

Only the lv devices of the drivers named above are fitted. The hv devices of the output pads' last stage are not fitted yet and stand in ``signoff/pending``. The fit's errors are reported, not bounded. The closed forms built on these laws are judged against the direct runs, which is where the laws' errors will show.
