Device fit
==========

The closed forms describe each driver's output stage with a current law whose parameters come from ngspice sweeps of the kit's own device models. ``ebbxt fit`` sweeps the output-stage transistors of the core drivers and of the input pad's core-side inverter, fits a strong-inversion law and the reference paper's sub-threshold law to each, and writes the parameters to ``build/fit/CORNER.json``. Every fit reports its error on check points left out of the fit, and on an offset grid of bias points that no choice of the laws has seen.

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

Each device and corner is one deck from the template ``ebbxt/decks/sweep.sp``, with source and bulk at 0 V and the gate and drain driven by sources. A PMOS device is biased with negative voltages, and every fit takes magnitudes, so one law serves both polarities. The deck holds two grids of DC sweeps, written in this order into one raw file. The fitted grid has twelve sweeps of 121 points from 0 V to the supply V in steps of V/120. The offset grid has eleven sweeps of 120 points from half a step to V less half a step, held at levels that are none of the fitted grid's:

.. list-table::
   :header-rows: 1

   * - grid
     - sweep
     - held at
   * - fitted
     - drain current against gate voltage
     - drain voltages Ut, 2 Ut, 3 Ut, V/4, V/2, 3V/4 and V
   * - fitted
     - drain current against drain voltage
     - gate voltages V/3, V/2, 2V/3, 5V/6 and V
   * - offset
     - drain current against gate voltage
     - drain voltages 1.5 Ut, 2.5 Ut, 3.5 Ut, 3V/8, 5V/8 and 7V/8
   * - offset
     - drain current against drain voltage
     - gate voltages 3V/12, 5V/12, 7V/12, 9V/12 and 11V/12, each raised by half a step

Ut is kT/q at the corner's temperature. Every gate voltage of the fitted grid is a whole number of steps and every gate voltage of the offset grid lies half a step off, so no offset point repeats a fitted one. The offset sweeps follow the fitted ones in the deck, so the fitted points are exactly those of a deck without them, and the offset grid adds eleven DC sweeps to each deck but no ngspice run. The point at zero drain voltage of each fitted drain sweep carries no current and is left out. A raw file with another count of sweeps or points, a bias of the wrong sign, a drain current that flows the wrong way, or an offset gate voltage on the fitted grid's steps is an error.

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

The kit's devices saturate well below Vov, so Vdsat is fitted as a law of its own. At typ, the fitted Vdsat of sg13g2_inv_4's NMOS at Vgs = 1.2 V is 0.422 V, against Vov = 0.740 V, and the Results tables give Vdsat at the supply for every device and corner. The earlier law, whose region boundary was Vds = Vov, left a median check error of 7.9% to 12.2% in strong inversion at the Liberty corners (the CI run on a clean clone of revision ``5f66aa0``), against 2.4% to 4.0% for the present law. With Pv = 1 and alpha = 2, Vdsat equals Vov and the law is the square law.

The strong-inversion law is fitted on the points with Vgs above VT + 0.1 V. The window depends on VT, so the fit starts from the smallest gate voltage that carries 1% of the largest current and refits on the window of each fitted VT. It stops when a pass returns the window that it was fitted on, and the fit records its window as ``settled``. A fitted VT within a few units in the last place of a gate step less 0.1 V can move that step into and out of the window from pass to pass, and whether it does depends on the machine's floating-point arithmetic. A pass that returns to any earlier window therefore ends the passes on the union of every window of the cycle, refitted once from the first estimate of VT, so that the result does not depend on the window where the cycle was entered. The fit then records its window as ``cycle of N windows``, with N the number of windows in the cycle. A window that neither settles nor returns to an earlier one within ten passes stops the command with a message.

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

Every third bias point of the fitted grid (the third, sixth and so on, in the order of the sweeps) is left out of every fit. The laws and their weighting were chosen with the errors on these points in view, so they are check points rather than unseen ones. The unseen points are those of the offset grid, which never enter a fit or a choice of the laws. Each fit reports its error on the check points inside its own window and on the offset points inside the same window, taken with the fitted VT: their count, and the median and largest absolute relative error. The fits use SciPy's ``least_squares`` with fixed starting points and residuals of the logarithm for the sub-threshold law. The strong-inversion law is fitted in each window pass with relative residuals first, and then again from that result with each residual divided by the square root of the point's current times the window's largest current. Relative residuals alone let the moderate-inversion points near the window's lower edge weigh as much as the points near the supply, which carry the current that switches a line. With the second step, ``ebbxt closed-form-check`` on the sample missed 24 of 96 cases instead of 30 (runs of revisions ``ff96cd0`` and ``15dd0b9``). A fit that does not converge, or whose parameter ends at one of its bounds, stops the command with a message that names the device and corner. The bounds lie far outside the kit's devices, so reaching one means that the fit failed:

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

The tables give the figures from ``build/fit/CORNER.json`` of the CI run on a clean clone of revision ``ea5ce40`` (``.ci/run`` on two cores), written by ``doc/device_fit_table.py``. Its parameters and check figures equal, to the digits printed, those of ``ebbxt run`` on a clean clone of revision ``15dd0b9``. Each error entry gives the median and the largest absolute relative error in percent, with the count of points in parentheses, and the largest is the worst single point of its window. The sub-threshold fit takes its VT from the strong-inversion fit, so its figures follow the law as well.

.. list-table:: Strong-inversion fit
   :header-rows: 1

   * - corner
     - device
     - VT (V)
     - K (mA/V^alpha)
     - alpha
     - lambda (1/V)
     - Pv (V^(1-alpha/2))
     - Vdsat at Vgs = V (V)
     - window
   * - typ
     - sg13g2_inv_4 XP0
     - 0.431
     - 0.908
     - 1.74
     - 0.582
     - 0.669
     - 0.532
     - settled
   * - typ
     - sg13g2_inv_4 XN0
     - 0.460
     - 1.350
     - 1.84
     - 0.483
     - 0.557
     - 0.422
     - settled
   * - typ
     - sg13g2_inv_8 XN0
     - 0.460
     - 2.700
     - 1.84
     - 0.483
     - 0.557
     - 0.422
     - settled
   * - typ
     - sg13g2_inv_8 XP0
     - 0.431
     - 1.817
     - 1.74
     - 0.582
     - 0.669
     - 0.532
     - settled
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 0.458
     - 1.429
     - 1.77
     - 0.410
     - 0.568
     - 0.436
     - settled
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 0.431
     - 0.914
     - 1.70
     - 0.603
     - 0.667
     - 0.534
     - settled
   * - slow
     - sg13g2_inv_4 XP0
     - 0.382
     - 0.661
     - 1.94
     - 0.661
     - 0.641
     - 0.452
     - settled
   * - slow
     - sg13g2_inv_4 XN0
     - 0.409
     - 0.895
     - 2.00
     - 0.617
     - 0.519
     - 0.348
     - settled
   * - slow
     - sg13g2_inv_8 XN0
     - 0.409
     - 1.789
     - 2.00
     - 0.617
     - 0.519
     - 0.348
     - settled
   * - slow
     - sg13g2_inv_8 XP0
     - 0.382
     - 1.323
     - 1.94
     - 0.661
     - 0.641
     - 0.452
     - settled
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 0.405
     - 0.938
     - 1.90
     - 0.533
     - 0.521
     - 0.358
     - settled
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 0.387
     - 0.655
     - 1.86
     - 0.671
     - 0.630
     - 0.447
     - settled
   * - fast
     - sg13g2_inv_4 XP0
     - 0.441
     - 1.251
     - 1.65
     - 0.507
     - 0.687
     - 0.618
     - settled
   * - fast
     - sg13g2_inv_4 XN0
     - 0.488
     - 1.735
     - 1.68
     - 0.433
     - 0.610
     - 0.523
     - settled
   * - fast
     - sg13g2_inv_8 XN0
     - 0.488
     - 3.469
     - 1.68
     - 0.433
     - 0.610
     - 0.523
     - settled
   * - fast
     - sg13g2_inv_8 XP0
     - 0.441
     - 2.501
     - 1.65
     - 0.507
     - 0.687
     - 0.618
     - settled
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 0.487
     - 1.846
     - 1.62
     - 0.360
     - 0.635
     - 0.547
     - settled
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 0.437
     - 1.257
     - 1.63
     - 0.531
     - 0.688
     - 0.622
     - settled

.. list-table:: Sub-threshold fit
   :header-rows: 1

   * - corner
     - device
     - B (uA)
     - eta
     - gamma (uA/V)
   * - typ
     - sg13g2_inv_4 XP0
     - 8.409
     - 1.500
     - 68.61
   * - typ
     - sg13g2_inv_4 XN0
     - 10.66
     - 1.445
     - 62.2
   * - typ
     - sg13g2_inv_8 XN0
     - 21.3
     - 1.445
     - 124.6
   * - typ
     - sg13g2_inv_8 XP0
     - 16.82
     - 1.500
     - 137.2
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 14.72
     - 1.439
     - 81.52
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 9.755
     - 1.458
     - 78.02
   * - slow
     - sg13g2_inv_4 XP0
     - 2.85
     - 1.411
     - 21.39
   * - slow
     - sg13g2_inv_4 XN0
     - 3.665
     - 1.275
     - 19.81
   * - slow
     - sg13g2_inv_8 XN0
     - 7.33
     - 1.275
     - 39.62
   * - slow
     - sg13g2_inv_8 XP0
     - 5.701
     - 1.411
     - 42.78
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 5.362
     - 1.262
     - 27.39
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 3.543
     - 1.387
     - 26.21
   * - fast
     - sg13g2_inv_4 XP0
     - 23.54
     - 1.686
     - 193.3
   * - fast
     - sg13g2_inv_4 XN0
     - 58.74
     - 1.564
     - 356
   * - fast
     - sg13g2_inv_8 XN0
     - 117.1
     - 1.565
     - 711.6
   * - fast
     - sg13g2_inv_8 XP0
     - 47.07
     - 1.686
     - 386.8
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 80.95
     - 1.554
     - 459.8
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 24.33
     - 1.620
     - 192.5
   * - subvt
     - sg13g2_inv_4 XP0
     - 4.889
     - 1.503
     - 65.26
   * - subvt
     - sg13g2_inv_4 XN0
     - 5.549
     - 1.435
     - 63.26
   * - subvt
     - sg13g2_inv_8 XN0
     - 11.1
     - 1.435
     - 126.5
   * - subvt
     - sg13g2_inv_8 XP0
     - 9.776
     - 1.503
     - 130.5
   * - subvt
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 7.786
     - 1.420
     - 86.59
   * - subvt
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 5.557
     - 1.460
     - 74.35

.. list-table:: Fit errors, median / largest, % (points)
   :header-rows: 1

   * - corner
     - device
     - strong inversion, check
     - strong inversion, unseen
     - above 4 Ut, check
     - above 4 Ut, unseen
     - below 4 Ut, check
     - below 4 Ut, unseen
   * - typ
     - sg13g2_inv_4 XP0
     - 2.7 / 29.8 (316)
     - 2.4 / 29.7 (762)
     - 24.5 / 62.5 (52)
     - 25.1 / 95.0 (224)
     - 26.7 / 37.8 (39)
     - 17.2 / 58.4 (124)
   * - typ
     - sg13g2_inv_4 XN0
     - 3.2 / 54.8 (309)
     - 3.0 / 55.1 (744)
     - 29.3 / 156.9 (93)
     - 26.8 / 155.2 (233)
     - 25.4 / 35.4 (45)
     - 17.2 / 50.1 (133)
   * - typ
     - sg13g2_inv_8 XN0
     - 3.2 / 54.8 (309)
     - 3.0 / 55.1 (744)
     - 29.2 / 156.9 (93)
     - 26.8 / 155.3 (233)
     - 25.6 / 34.0 (45)
     - 17.2 / 48.1 (133)
   * - typ
     - sg13g2_inv_8 XP0
     - 2.7 / 29.8 (316)
     - 2.4 / 29.7 (762)
     - 24.5 / 62.5 (52)
     - 25.1 / 95.0 (224)
     - 26.7 / 37.8 (39)
     - 17.2 / 58.4 (124)
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 3.2 / 53.3 (312)
     - 2.8 / 50.9 (744)
     - 30.7 / 168.1 (91)
     - 27.8 / 163.0 (233)
     - 24.6 / 35.5 (44)
     - 17.9 / 54.2 (133)
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 2.7 / 29.2 (316)
     - 2.4 / 29.3 (762)
     - 25.4 / 66.7 (52)
     - 26.1 / 99.8 (224)
     - 27.1 / 39.1 (39)
     - 17.3 / 60.5 (124)
   * - slow
     - sg13g2_inv_4 XP0
     - 3.0 / 38.1 (316)
     - 2.5 / 35.8 (756)
     - 24.2 / 46.7 (49)
     - 18.7 / 56.3 (216)
     - 27.2 / 41.0 (37)
     - 20.8 / 58.3 (126)
   * - slow
     - sg13g2_inv_4 XN0
     - 4.0 / 81.2 (309)
     - 3.6 / 67.1 (738)
     - 18.9 / 68.1 (53)
     - 25.2 / 122.2 (225)
     - 24.2 / 41.7 (40)
     - 21.1 / 60.6 (135)
   * - slow
     - sg13g2_inv_8 XN0
     - 4.0 / 81.2 (309)
     - 3.6 / 67.1 (738)
     - 18.9 / 68.1 (53)
     - 25.2 / 122.2 (225)
     - 24.2 / 41.7 (40)
     - 21.1 / 60.6 (135)
   * - slow
     - sg13g2_inv_8 XP0
     - 3.0 / 38.1 (316)
     - 2.5 / 35.8 (756)
     - 24.2 / 46.7 (49)
     - 18.7 / 56.3 (216)
     - 27.2 / 41.0 (37)
     - 20.8 / 58.3 (126)
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 3.7 / 72.8 (309)
     - 3.5 / 65.8 (744)
     - 19.8 / 74.5 (53)
     - 26.5 / 132.2 (222)
     - 24.1 / 42.6 (40)
     - 20.5 / 58.9 (132)
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 3.0 / 36.9 (314)
     - 2.5 / 35.0 (756)
     - 21.0 / 48.8 (50)
     - 19.1 / 59.1 (216)
     - 26.8 / 41.4 (38)
     - 21.0 / 58.9 (126)
   * - fast
     - sg13g2_inv_4 XP0
     - 2.4 / 27.3 (326)
     - 2.8 / 27.8 (906)
     - 28.3 / 88.1 (48)
     - 31.0 / 140.6 (221)
     - 25.2 / 37.6 (36)
     - 15.1 / 70.4 (115)
   * - fast
     - sg13g2_inv_4 XN0
     - 3.1 / 29.8 (316)
     - 2.8 / 30.1 (762)
     - 28.6 / 111.6 (53)
     - 28.7 / 201.4 (233)
     - 24.2 / 56.7 (40)
     - 17.2 / 80.1 (127)
   * - fast
     - sg13g2_inv_8 XN0
     - 3.1 / 29.8 (316)
     - 2.8 / 30.1 (762)
     - 28.6 / 111.2 (53)
     - 28.7 / 201.3 (233)
     - 23.8 / 56.8 (40)
     - 17.4 / 80.2 (127)
   * - fast
     - sg13g2_inv_8 XP0
     - 2.4 / 27.3 (326)
     - 2.8 / 27.8 (906)
     - 28.3 / 88.1 (48)
     - 31.0 / 140.6 (221)
     - 25.2 / 37.7 (36)
     - 15.2 / 70.5 (115)
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 3.0 / 25.4 (316)
     - 2.7 / 26.0 (762)
     - 31.4 / 127.4 (53)
     - 30.2 / 216.2 (233)
     - 23.4 / 61.7 (40)
     - 18.1 / 86.4 (127)
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 2.4 / 26.4 (328)
     - 2.8 / 26.7 (906)
     - 29.4 / 95.0 (48)
     - 32.4 / 150.4 (218)
     - 25.7 / 38.3 (36)
     - 15.6 / 63.9 (112)
   * - subvt
     - sg13g2_inv_4 XP0
     - not fitted
     - not fitted
     - 6.3 / 15.0 (251)
     - 5.3 / 16.4 (755)
     - 26.6 / 59.7 (231)
     - 17.1 / 58.2 (565)
   * - subvt
     - sg13g2_inv_4 XN0
     - not fitted
     - not fitted
     - 13.2 / 29.2 (251)
     - 10.4 / 31.8 (755)
     - 25.4 / 54.5 (231)
     - 17.2 / 53.3 (565)
   * - subvt
     - sg13g2_inv_8 XN0
     - not fitted
     - not fitted
     - 13.2 / 29.2 (251)
     - 10.4 / 31.8 (755)
     - 25.4 / 54.5 (231)
     - 17.1 / 53.3 (565)
   * - subvt
     - sg13g2_inv_8 XP0
     - not fitted
     - not fitted
     - 6.3 / 15.0 (251)
     - 5.3 / 16.5 (755)
     - 26.6 / 59.8 (231)
     - 17.1 / 58.2 (565)
   * - subvt
     - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - not fitted
     - not fitted
     - 14.6 / 31.2 (251)
     - 11.0 / 34.0 (755)
     - 25.0 / 53.3 (231)
     - 17.0 / 52.1 (565)
   * - subvt
     - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - not fitted
     - not fitted
     - 6.6 / 15.3 (251)
     - 5.5 / 16.7 (755)
     - 27.1 / 60.5 (231)
     - 17.3 / 59.0 (565)


sg13g2_inv_8 has twice the fingers of sg13g2_inv_4 at the same finger width, and its fitted K, B and gamma are twice those of sg13g2_inv_4 at equal VT, alpha, lambda, Pv and eta.

Both laws leave errors of the size the tables show, although every fit converged inside its bounds. In strong inversion the median error on the offset grid, 2.4% to 3.6%, lies close to that on the check points, 2.4% to 4.0%. The factor (1 + lambda Vds) is linear, while the kit's saturated current rises ever more slowly with Vds, so the law overestimates the current of sg13g2_inv_4's NMOS at Vgs = Vds = 1.2 V at typ by 5.6% (from the sweeps of the run named above).

The sub-threshold law holds no dependence on drain voltage, while the kit's devices do. In the typical sweep of sg13g2_inv_4's NMOS at Vgs = 0.2 V the current rises from 5.7 nA at Vds = 0.3 V to 15.2 nA at 1.2 V. The law's error above 4 Ut therefore grows with the span of drain voltage. At the 0.3 V study supply its median is 6% to 15% on the check points and 5% to 11% on the offset grid, and at the Liberty corners, whose sweeps reach 1.08 V to 1.32 V, it is 19% to 31% and 19% to 32%. At every Liberty corner the largest error above 4 Ut on the offset grid lies at the lowest drain voltage above 4 Ut of its drain sweep at Vgs = V/4 plus half a step, where the law carries 1.6 to 3.2 times the device's current. Where the fitted grid's lowest gate level, V/3, lies above VT - 0.05 V (every device at slow and fast, and the PMOS devices at typ), the fitted grid holds no point above 4 Ut below Vds = V/4, so its check points never sample that part of the region. Below 4 Ut the linear law stands in for 1 - exp(-Vds/Ut), which it meets only near zero. Its median error is about 25% on the check points at every corner and 15% to 21% on the offset grid, whose drain levels lie at other fractions of Ut. These figures come from the sweeps of the run named above.

Limitations
-----------

Only the lv devices of the drivers named above are fitted. The hv devices of the output pads' last stage are not fitted yet and stand in ``signoff/pending``. The fit's errors are reported, not bounded. The closed forms built on these laws are judged against the direct runs, which is where the laws' errors will show.
