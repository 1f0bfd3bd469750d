Device fit
==========

The closed forms describe each driver's output stage with a current law whose parameters come from ngspice sweeps of the kit's own device models. ``ebbxt fit`` sweeps the output-stage transistors of the core drivers and of the input pad's core-side inverter, and the hv inverter of the input pad's level shifter, which drives the gates of that output stage. It fits a strong-inversion law and the reference paper's sub-threshold law to each, and writes the parameters to ``build/fit/CORNER.json``. Every fit reports its error on check points left out of the fit, and on an offset grid of bias points left out of every fit.

Devices
-------

Devices of two roles are fitted. The output stage of a cell is the pair of devices whose drain is the cell's output pin, followed down the kit netlist's hierarchy. In an I/O cell (one that the kit Liberty marks as a pad cell) the net that the output stage's gates share, its last-stage input, is driven inside the cell, and the devices that drive it are fitted as well. They are every MOS device with either end of its channel on that net, found on the cell's netlist flattened through every level of its hierarchy. Either end is taken because the kit writes the level shifter's hv inverter with its source node on the net that it drives (``Xn_hvinv vss padres padres_n vss sg13_hv_nmos``), so a search of the first node alone finds no driver. The width, length and finger count of every device are read from the netlist.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - role
     - model
     - w (um)
     - l (nm)
     - fingers
   * - sg13g2_inv_4
     - XN0, XP0
     - output stage
     - sg13_lv_nmos, sg13_lv_pmos
     - 2.96, 4.48
     - 130
     - 4
   * - sg13g2_inv_8
     - XN0, XP0
     - output stage
     - sg13_lv_nmos, sg13_lv_pmos
     - 5.92, 8.96
     - 130
     - 8
   * - sg13g2_IOPadIn
     - Xleveldown.Xn_lvinv, Xleveldown.Xp_lvinv
     - output stage
     - sg13_lv_nmos, sg13_lv_pmos
     - 2.75, 4.75
     - 130
     - 1
   * - sg13g2_IOPadIn
     - Xleveldown.Xn_hvinv, Xleveldown.Xp_hvinv
     - last-stage input driver, on Xleveldown.padres_n
     - sg13_hv_nmos, sg13_hv_pmos
     - 2.65, 4.65
     - 450
     - 1

The command stops with a message on a last-stage input that no device drives, on a net that the netlist does not hold, and on a netlist that cannot be read: a subcircuit left open, an instance whose node count differs from the ports of its subcircuit or from the nodes of the kit device that it names, an instance of anything other than a subcircuit of the netlist or one of the kit's MOS devices, resistors and antenna diodes, or a device without w or l.

Bias ranges
-----------

Each device is swept over the gate and drain voltages that it sees in its cell. The source is the end of the channel that lies on a supply port of the cell, and the other end is the drain. The swing of a net is read from the flattened netlist:

.. list-table::
   :header-rows: 1

   * - net
     - swing
   * - supply port
     - its level at the corner
   * - signal pin
     - 0 V to the supply that the kit Liberty names as the pin's related power pin, or vdd where none is named
   * - any other net
     - the lowest to the highest level of every net that reaches it through a MOS channel or one of the kit's resistors

The gate span G is the largest gate-source voltage over the gate's swing in the device's conducting sense (positive for an NMOS, negative for a PMOS, taken as a magnitude), and the drain span D is found in the same way from the drain's swing. For every output stage both spans are the corner's vdd.

The level shifter of sg13g2_IOPadIn is supplied from vdd, not iovdd. Its gates (Xleveldown.padres) follow the pad through the resistor of the secondary protection and swing over iovdd, and its drains are the last-stage input, which swings over vdd. The hv NMOS is therefore swept to Vgs = iovdd and Vds = vdd. The hv PMOS conducts only while its gate lies below vdd. With the pad above vdd its gate-source voltage is positive, up to iovdd less vdd, and the device is off. A law of magnitudes cannot hold that polarity, so its sweep ends at a gate-source voltage of -vdd and leaves the off part of the swing out. The Results section gives both spans of the level shifter at every corner.

A device with no end or both ends of its channel on a supply, a bulk that is not at the level of its source (the sweep deck ties the two), or a span that is not positive stops the command.

Sweeps
------

Each device and corner is one deck from the template ``ebbxt/decks/sweep.sp``, with source and bulk at 0 V and the gate and drain driven by sources. A PMOS device is biased with negative voltages, and every fit takes magnitudes, so one law serves both polarities. The deck holds two grids of DC sweeps, written in this order into one raw file. The fitted grid has twelve sweeps of 121 points from 0 V to the span, in steps of G/120 for the gate and D/120 for the drain. The offset grid has eleven sweeps of 120 points from half a step to the span less half a step, held at levels that are none of the fitted grid's:

.. list-table::
   :header-rows: 1

   * - grid
     - sweep
     - held at
   * - fitted
     - drain current against gate voltage
     - drain voltages Ut, 2 Ut, 3 Ut, D/4, D/2, 3D/4 and D
   * - fitted
     - drain current against drain voltage
     - gate voltages G/3, G/2, 2G/3, 5G/6 and G
   * - offset
     - drain current against gate voltage
     - drain voltages 1.5 Ut, 2.5 Ut, 3.5 Ut, 3D/8, 5D/8 and 7D/8
   * - offset
     - drain current against drain voltage
     - gate voltages 3G/12, 5G/12, 7G/12, 9G/12 and 11G/12, each raised by half a step

Ut is kT/q at the corner's temperature. Every gate voltage of the fitted grid is a whole number of steps and every gate voltage of the offset grid lies half a step off, so no offset point repeats a fitted one. The offset sweeps follow the fitted ones in the deck, so the fitted points are exactly those of a deck without them, and the offset grid adds eleven DC sweeps to each deck but no ngspice run. The point at zero drain voltage of each fitted drain sweep carries no current and is left out. A raw file with another count of sweeps or points, a fitted grid whose largest gate or drain voltage is not its span, a bias of the wrong sign, a drain current that flows the wrong way, or an offset gate voltage on the fitted grid's steps is an error.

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

The kit's devices saturate well below Vov, so Vdsat is fitted as a law of its own. At typ, the fitted Vdsat of sg13g2_inv_4's NMOS at Vgs = 1.2 V is 0.422 V, against Vov = 0.740 V, and the Results tables give Vdsat at the largest swept gate voltage (the supply for every output stage) for every device and corner. The earlier law, whose region boundary was Vds = Vov, left a median check error of 7.9% to 12.2% in strong inversion at the Liberty corners (the CI run on a clean clone of revision ``5f66aa0``), against 2.4% to 4.0% for the present law. With Pv = 1 and alpha = 2, Vdsat equals Vov and the law is the square law.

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

At the study corner a variant with a drain factor is fitted beside the paper's law, for the closed forms to judge beside it (*Closed forms*, Sub-threshold forms):

.. list-table::
   :header-rows: 1

   * - region
     - drain current
     - fitted on
   * - sub-saturation, Vds >= 4 Ut
     - B exp((Vgs - VT) / (eta Ut)) (1 + lam (Vds - 4 Ut))
     - B, eta and lam, on the points with Vgs below VT - 0.05 V and Vds >= 4 Ut, from the paper's B and eta and lam = 1/V
   * - sub-linear, Vds < 4 Ut
     - gamma Vds exp((Vgs - VT) / (eta Ut))
     - gamma with the variant's eta held, as for the paper's law

The factor is linear, not the exponential exp(sigma Vds / (eta Ut)) of a barrier-lowering term, because the kit's current rises almost linearly over the study swing and a factor linear in Vds keeps the closed forms exact after the input ramp. The variant's B is the current at Vgs = VT and Vds = 4 Ut. lam has bounds of its own, 0 and 30 per volt, because the study fit's lam of sg13g2_IOPadIn's core-side nmos, 3.19 per volt, lies above the strong-inversion lambda's bound of 3.

Every third bias point of the fitted grid (the third, sixth and so on, in the order of the sweeps) is left out of every fit. These are the check points, and the laws and their weighting were chosen with the errors on them in view. The points of the offset grid are left out of every fit too. The form of both laws and the weighting of the strong-inversion fit were fixed before the offset grid was added, and neither has changed since. Each fit reports its error on the check points inside its own window and on the offset points inside the same window, taken with the fitted VT: their count, and the median and largest absolute relative error. The fits use SciPy's ``least_squares``, with residuals of the logarithm for the sub-threshold law. The sub-saturation fit starts every device from the same B and eta, because these residuals are linear in log B and 1/eta, so the fit has a single minimum, which it reaches from any start inside the bounds. The strong-inversion fit and the sub-linear conductance start from values drawn from the sweep itself. The strong-inversion law is fitted in each window pass with relative residuals first, and then again from that result with each residual divided by the square root of the point's current times the window's largest current. Relative residuals alone let the moderate-inversion points near the window's lower edge weigh as much as the points near the supply, which carry the current that switches a line. With the second step, ``ebbxt closed-form-check`` on the sample missed 24 of 96 cases instead of 30 (runs of revisions ``ff96cd0`` and ``15dd0b9``). A fit that does not converge, or whose parameter ends at one of its bounds, stops the command with a message that names the device and corner. The bounds lie far outside the kit's devices, so reaching one means that the fit failed:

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
     - 1e-9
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
   * - lam
     - the sub-threshold variant
     - 1/V
     - 0
     - 30
     - 1

Corners
-------

The Liberty corners (typ, slow and fast) are swept at their own supplies and temperature. The sub-threshold study corner, subvt, is swept at tt, 25 C and a supply of 0.3 V, which the command checks against the VT fitted at typ for every device. Its sweeps hold no point of strong inversion, so only the sub-threshold law and its variant are fitted there, with the VT of the typical fit. The variant is fitted at the study corner alone, where the closed forms use it. The drivers of a last-stage input are fitted at the Liberty corners alone, because every I/O cell needs iovdd and its hv stages do not switch at the study supply.

Fit file
--------

``build/fit/CORNER.json`` holds the corner and two lists with one entry for each device. The list ``devices`` holds the output stages, and the list ``stage_input_drivers`` holds the drivers of the last-stage inputs. The drivers are kept apart because the closed forms take every entry of a cell in ``devices`` as that cell's output stage. The file of subvt has no list ``stage_input_drivers``.

.. list-table::
   :header-rows: 1

   * - field
     - content
   * - cell, path, model
     - the cell, the device's instance path below the cell, and its model
   * - w, l, ng
     - width and length in m, and the finger count
   * - gate
     - the gate's net, by its path below the cell
   * - role
     - ``output stage`` or ``last-stage input driver``
   * - bias
     - the source's net (``source``) and level in V (``source_voltage``), the drain's net (``drain``), the lowest and highest level of the gate and the drain in V (``gate_swing``, ``drain_swing``), and the spans G and D in V (``swept_vgs``, ``swept_vds``)
   * - strong_inversion
     - the strong-inversion law with its check and offset-grid errors, left out at subvt
   * - hold_sweep
     - for an output stage at a Liberty corner, the drain sweep of the fitted grid at the largest gate voltage (``vgs``), as drain voltages in V (``vds``) and currents in A (``current``), from 0 V; the glitch closed forms hold a victim's rail on it
   * - subthreshold
     - the sub-threshold law with its check and offset-grid errors above and below 4 Ut
   * - subthreshold_dibl
     - at subvt alone, the variant with its drain factor ``lam`` and the same errors

Results
-------

Each error entry gives the median and the largest absolute relative error in percent, with the count of points in parentheses, and the largest is the worst single point of its window. The sub-threshold fit takes its VT from the strong-inversion fit, so its figures follow the law as well.

Output stages
~~~~~~~~~~~~~

The tables give the figures from ``build/fit/CORNER.json`` of the CI run on a clean clone of revision ``ea5ce40`` (``.ci/run`` on two cores), written by ``doc/device_fit_table.py``. Its parameters and check figures equal, to the digits printed, those of ``ebbxt run`` on a clean clone of revision ``15dd0b9``, and every figure of these tables equals, to the digits printed, that of the run named under Level shifter below.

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
     - strong inversion, offset grid
     - above 4 Ut, check
     - above 4 Ut, offset grid
     - below 4 Ut, check
     - below 4 Ut, offset grid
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

The variant with a drain factor, fitted at the study corner alone, takes the median error above 4 Ut on the offset grid from 5.3% to 11.0% down to 0.5% to 0.7%. Its figures come from ``build/fit/subvt.json`` of ``ebbxt fit`` at revision ``7393a97``, on the build of the study run named in *Closed forms* (Results, Study corner), whose figures of the paper's law equal those of the tables above to the digits printed. Below 4 Ut both laws share the linear form and keep its error.

.. list-table:: Sub-threshold variant at subvt
   :header-rows: 1

   * - device
     - B (uA)
     - eta
     - lam (1/V)
     - gamma (uA/V)
   * - sg13g2_inv_4 XP0
     - 4.344
     - 1.500
     - 1.293
     - 66.13
   * - sg13g2_inv_4 XN0
     - 4.352
     - 1.430
     - 2.928
     - 65.1
   * - sg13g2_inv_8 XN0
     - 8.703
     - 1.430
     - 2.928
     - 130.2
   * - sg13g2_inv_8 XP0
     - 8.686
     - 1.500
     - 1.293
     - 132.2
   * - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 5.992
     - 1.415
     - 3.194
     - 89.26
   * - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 4.919
     - 1.458
     - 1.338
     - 75.37

.. list-table:: Variant's fit errors at subvt, median / largest, % (points)
   :header-rows: 1

   * - device
     - above 4 Ut, check
     - above 4 Ut, offset grid
     - below 4 Ut, check
     - below 4 Ut, offset grid
   * - sg13g2_inv_4 XP0
     - 0.5 / 3.2 (251)
     - 0.5 / 3.4 (755)
     - 26.2 / 59.6 (231)
     - 17.4 / 58.0 (565)
   * - sg13g2_inv_4 XN0
     - 0.7 / 4.5 (251)
     - 0.7 / 5.6 (755)
     - 25.8 / 55.0 (231)
     - 17.8 / 53.7 (565)
   * - sg13g2_inv_8 XN0
     - 0.7 / 4.5 (251)
     - 0.7 / 5.6 (755)
     - 25.8 / 55.0 (231)
     - 17.8 / 53.7 (565)
   * - sg13g2_inv_8 XP0
     - 0.5 / 3.2 (251)
     - 0.5 / 3.3 (755)
     - 26.3 / 59.6 (231)
     - 17.4 / 58.0 (565)
   * - sg13g2_IOPadIn Xleveldown.Xn_lvinv
     - 0.6 / 4.1 (251)
     - 0.6 / 5.5 (755)
     - 25.6 / 53.8 (231)
     - 17.7 / 52.7 (565)
   * - sg13g2_IOPadIn Xleveldown.Xp_lvinv
     - 0.5 / 3.2 (251)
     - 0.5 / 3.3 (755)
     - 26.8 / 60.4 (231)
     - 17.6 / 58.7 (565)

Level shifter
~~~~~~~~~~~~~

The tables give the figures of the level shifter of sg13g2_IOPadIn from ``build/fit/CORNER.json`` of the CI run on a clean clone of revision ``a3190dc``, written by ``doc/device_fit_table.py``. The remarks below come from the sweeps of the same run. The spans G and D are those described under Bias ranges.

.. list-table:: Bias ranges of the level shifter
   :header-rows: 1

   * - corner
     - device
     - source, level (V)
     - gate swing (V)
     - drain swing (V)
     - gate span G (V)
     - drain span D (V)
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xn_hvinv
     - vss, 0
     - 0 to 3.3
     - 0 to 1.2
     - 3.3
     - 1.2
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xp_hvinv
     - vdd, 1.2
     - 0 to 3.3
     - 0 to 1.2
     - 1.2
     - 1.2
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xn_hvinv
     - vss, 0
     - 0 to 3
     - 0 to 1.08
     - 3
     - 1.08
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xp_hvinv
     - vdd, 1.08
     - 0 to 3
     - 0 to 1.08
     - 1.08
     - 1.08
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xn_hvinv
     - vss, 0
     - 0 to 3.6
     - 0 to 1.32
     - 3.6
     - 1.32
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xp_hvinv
     - vdd, 1.32
     - 0 to 3.6
     - 0 to 1.32
     - 1.32
     - 1.32

.. list-table:: Strong-inversion fit of the level shifter
   :header-rows: 1

   * - corner
     - device
     - VT (V)
     - K (mA/V^alpha)
     - alpha
     - lambda (1/V)
     - Pv (V^(1-alpha/2))
     - Vdsat at the largest swept Vgs (V)
     - window
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xn_hvinv
     - 0.861
     - 0.354
     - 1.04
     - 0.315
     - 0.612
     - 0.975
     - settled
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xp_hvinv
     - 0.547
     - 0.131
     - 2.19
     - 0.158
     - 0.614
     - 0.385
     - settled
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xn_hvinv
     - 0.786
     - 0.219
     - 1.26
     - 0.275
     - 0.628
     - 1.039
     - settled
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xp_hvinv
     - 0.396
     - 0.080
     - 2.63
     - 0.184
     - 0.572
     - 0.347
     - settled
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xn_hvinv
     - 0.859
     - 0.509
     - 0.94
     - 0.256
     - 0.617
     - 0.989
     - settled
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xp_hvinv
     - 0.574
     - 0.174
     - 2.07
     - 0.146
     - 0.621
     - 0.459
     - settled

.. list-table:: Sub-threshold fit of the level shifter
   :header-rows: 1

   * - corner
     - device
     - B (uA)
     - eta
     - gamma (uA/V)
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xn_hvinv
     - 424.8
     - 1.506
     - 4632
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xp_hvinv
     - 0.1688
     - 1.526
     - 2.616
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xn_hvinv
     - 27.44
     - 1.528
     - 266.4
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xp_hvinv
     - 0.04744
     - 1.653
     - 0.555
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xn_hvinv
     - 4910
     - 1.533
     - 5.602e+04
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xp_hvinv
     - 0.2736
     - 1.490
     - 4.95

.. list-table:: Fit errors of the level shifter, median / largest, % (points)
   :header-rows: 1

   * - corner
     - device
     - strong inversion, check
     - strong inversion, offset grid
     - above 4 Ut, check
     - above 4 Ut, offset grid
     - below 4 Ut, check
     - below 4 Ut, offset grid
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xn_hvinv
     - 2.4 / 25.6 (401)
     - 2.5 / 23.5 (990)
     - 29.2 / 431.4 (40)
     - 30.9 / 301.1 (87)
     - 32.3 / 436.5 (30)
     - 32.5 / 480.8 (87)
   * - typ
     - sg13g2_IOPadIn Xleveldown.Xp_hvinv
     - 2.3 / 22.0 (251)
     - 2.7 / 19.7 (690)
     - 4.1 / 12.5 (103)
     - 3.4 / 15.7 (260)
     - 30.0 / 48.4 (53)
     - 23.1 / 72.0 (160)
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xn_hvinv
     - 3.0 / 25.6 (398)
     - 2.9 / 30.8 (990)
     - 14.3 / 84.7 (40)
     - 9.7 / 58.9 (87)
     - 25.2 / 57.9 (30)
     - 26.4 / 129.1 (87)
   * - slow
     - sg13g2_IOPadIn Xleveldown.Xp_hvinv
     - 3.1 / 57.7 (312)
     - 2.8 / 33.9 (750)
     - 4.3 / 15.6 (52)
     - 3.0 / 16.9 (219)
     - 29.6 / 45.6 (39)
     - 24.0 / 66.8 (129)
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xn_hvinv
     - 2.1 / 26.8 (408)
     - 2.0 / 24.5 (1008)
     - 53.1 / 1183.5 (36)
     - 53.3 / 1637.7 (81)
     - 56.4 / 1284.1 (27)
     - 52.6 / 2476.9 (81)
   * - fast
     - sg13g2_IOPadIn Xleveldown.Xp_hvinv
     - 2.3 / 18.1 (258)
     - 2.4 / 19.7 (714)
     - 6.7 / 45.4 (102)
     - 7.5 / 46.6 (257)
     - 26.5 / 53.0 (50)
     - 24.6 / 74.6 (151)

The hv PMOS charges the last-stage input on the pad's falling edge. With its gate-source voltage at the span G (the corner's vdd), its sweep carries 60.02 uA at a drain-source voltage of 1.2 V and 57.10 uA at 0.6 V at typ, 34.21 uA and 32.59 uA at slow (1.08 V and 0.54 V), and 111.48 uA and 105.27 uA at fast (1.32 V and 0.66 V). Its current therefore falls by 4.7% to 5.6% from D to D/2, and the strong-inversion law meets these six points within 3%. Its strong-inversion median error is 2.3% to 3.1% on the check points and 2.4% to 2.8% on the offset grid.

The hv NMOS is swept to a gate-source voltage of iovdd. Over that span its strong-inversion law has alpha of 0.94 to 1.26, close to linear in Vov, with a median error of 2.1% to 3.0% on the check points and 2.0% to 2.9% on the offset grid.

Above 4 Ut the sub-threshold law fits the hv PMOS with a median error of 3.0% to 7.5% on the offset grid, and below 4 Ut with 23.1% to 24.6%. It misses the hv NMOS by a median of 9.7% to 53.3% above 4 Ut on the offset grid, and at worst by 1637.7% above 4 Ut and 2476.9% below it, both at fast. The law takes VT from the strong-inversion fit, 0.861 V at typ, and is fitted below VT - 0.05 V. In the typical sweep at a drain-source voltage of 1.2 V the current rises by 1.33 decades from a gate-source voltage of 0.44 V to 0.55 V but by only 0.62 decades from 0.66 V to 0.77 V. The window therefore reaches well past the exponential region, and B, the law's current at VT, is 425 uA against 32.6 uA in the same sweep (its current at VT, interpolated on a log scale between the sweep's points). The hv NMOS pulls the last-stage input down with its gate at iovdd, far above VT, where its strong-inversion law holds.

Limitations
-----------

The output stages of the drivers named above and the level shifter that drives the last-stage input of sg13g2_IOPadIn are fitted. The hv devices of the output pads' last stage are not fitted, because no closed form drives a route from an output pad. The sub-threshold law of the level shifter's hv NMOS is written with the errors given above, and stands in ``signoff/pending`` (``plan:fit:sg13_hv_nmos/subthreshold``). The closed forms do not read the level shifter's laws yet (``plan:closed_form:driven_stage_law``). The fit's errors are reported, not bounded. The closed forms built on these laws are judged against the direct runs, which is where the laws' errors will show.
