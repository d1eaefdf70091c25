ACM study of the current mirror
===============================

The all-region (ACM) model of the simple current mirror in Design Tradeoffs of CMOS Current Mirrors Using One-Equation for All-Region Model (sections 1 and 2) is implemented in kiepair.acm and fitted to the kit's nfet_01v8 and pfet_01v8. Each figure of the model is set beside an ngspice run of the same mirror on the kit's combined model library, which signoff loads. The model guides sizing and never gates a release.

Every run is one ngspice process with one thread in a run folder of its own under build/study/acm. The corners are those of the dac6 specification: tt at 1.8 V and 27 C, ss at 1.62 V and 125 C, and ff at 1.98 V and -40 C. A deviation is the model's value minus the simulated one, as a share of the simulated one, and each table gives the largest magnitude over i_f from 0.01 to 100. Made by ``make study`` at commit 70bc586.

Fitted parameters
-----------------

Each device is swept in saturation, its drain held at VDD/2 and its gate swept in 1 mV steps from 0 V to VDD, one finger at a time and scaled to the whole device. n and Is are fitted together by least squares of gm/ID = 2/(n phi_t (1 + sqrt(1 + i_f))) over i_f from 0.01 to 100, with equal weight a decade. n is also read from the gm/ID maximum, n = 1/(phi_t max gm/ID). The kit's gm/ID has no weak-inversion plateau and peaks at i_f from 3e-05 to 0.002 because of leakage, so the two readings differ. Near 0 V the current sits on a floor of leakage and gmin, and each fit starts where the current leaves that floor. VT0 is the gate voltage at i_f = 3, and L V_A and alpha come from a straight line of log Rout against log i_f (eq. 6). The residual is the rms deviation of gm/ID from the fitted form. The paper takes n = 4/3.

.. list-table::
   :header-rows: 1

   * - device W/L (um)
     - corner
     - n
     - n at peak
     - i_f at peak
     - Is a square (nA)
     - VT0 (V)
     - L V_A (V)
     - alpha
     - residual
   * - nfet 120/1.2
     - tt
     - 1.509
     - 1.437
     - 0.00019
     - 251.6
     - 0.629
     - 9.52
     - 0.837
     - 5.5 %
   * - nfet 120/1.2
     - ss
     - 1.463
     - 1.436
     - 0.00018
     - 269.5
     - 0.596
     - 10.74
     - 0.872
     - 8.0 %
   * - nfet 120/1.2
     - ff
     - 1.592
     - 1.440
     - 0.00018
     - 239.3
     - 0.652
     - 8.30
     - 0.820
     - 4.0 %
   * - nfet 2/8
     - tt
     - 1.522
     - 1.482
     - 0.0015
     - 236.5
     - 0.597
     - 20.45
     - 0.771
     - 5.2 %
   * - nfet 2/8
     - ss
     - 1.486
     - 1.479
     - 0.0014
     - 254.1
     - 0.564
     - 25.14
     - 0.798
     - 7.4 %
   * - nfet 2/8
     - ff
     - 1.593
     - 1.490
     - 0.0015
     - 228.2
     - 0.620
     - 16.53
     - 0.768
     - 3.6 %
   * - nfet 2.4/0.5
     - tt
     - 1.549
     - 1.466
     - 0.0002
     - 236.2
     - 0.674
     - 8.08
     - 0.904
     - 5.5 %
   * - nfet 2.4/0.5
     - ss
     - 1.485
     - 1.461
     - 0.0002
     - 246.4
     - 0.645
     - 8.77
     - 0.945
     - 7.9 %
   * - nfet 2.4/0.5
     - ff
     - 1.666
     - 1.475
     - 0.00017
     - 238.1
     - 0.698
     - 7.25
     - 0.877
     - 4.8 %
   * - nfet 0.42/1.75
     - tt
     - 1.596
     - 1.555
     - 0.0017
     - 235.8
     - 0.614
     - 4.17
     - 0.842
     - 6.0 %
   * - nfet 0.42/1.75
     - ss
     - 1.558
     - 1.556
     - 0.0018
     - 218.6
     - 0.580
     - 3.98
     - 0.856
     - 8.6 %
   * - nfet 0.42/1.75
     - ff
     - 1.649
     - 1.557
     - 0.0017
     - 240.5
     - 0.632
     - 4.39
     - 0.831
     - 4.2 %
   * - pfet 120/1.2
     - tt
     - 1.994
     - 1.339
     - 7.3e-05
     - 127.3
     - 1.091
     - 33.55
     - 0.978
     - 6.2 %
   * - pfet 120/1.2
     - ss
     - 1.670
     - 1.299
     - 0.00016
     - 105.6
     - 0.935
     - 31.17
     - 1.014
     - 6.0 %
   * - pfet 120/1.2
     - ff
     - 2.190
     - 1.436
     - 3.8e-05
     - 127.9
     - 1.182
     - 34.14
     - 0.945
     - 7.7 %
   * - pfet 2/8
     - tt
     - 2.076
     - 1.533
     - 0.00048
     - 130.5
     - 1.086
     - 148.65
     - 0.844
     - 6.1 %
   * - pfet 2/8
     - ss
     - 1.753
     - 1.395
     - 0.001
     - 109.4
     - 0.929
     - 147.84
     - 0.921
     - 6.0 %
   * - pfet 2/8
     - ff
     - 2.241
     - 1.883
     - 0.00029
     - 129.0
     - 1.176
     - 140.14
     - 0.791
     - 7.7 %
   * - pfet 2.4/0.5
     - tt
     - 2.055
     - 1.353
     - 6.2e-05
     - 123.2
     - 1.025
     - 9.14
     - 0.936
     - 6.8 %
   * - pfet 2.4/0.5
     - ss
     - 1.736
     - 1.299
     - 0.00013
     - 106.7
     - 0.861
     - 9.65
     - 0.959
     - 6.6 %
   * - pfet 2.4/0.5
     - ff
     - 2.210
     - 1.494
     - 3.2e-05
     - 119.1
     - 1.119
     - 8.07
     - 0.911
     - 8.1 %
   * - pfet 0.42/1.75
     - tt
     - 2.090
     - 1.536
     - 0.00052
     - 142.1
     - 0.983
     - 25.89
     - 0.901
     - 5.0 %
   * - pfet 0.42/1.75
     - ss
     - 1.717
     - 1.412
     - 0.0013
     - 95.3
     - 0.824
     - 20.73
     - 0.930
     - 5.1 %
   * - pfet 0.42/1.75
     - ff
     - 2.294
     - 1.855
     - 0.00027
     - 158.7
     - 1.081
     - 31.90
     - 0.880
     - 7.0 %

Made by ``make study`` at commit 70bc586.

.. figure:: figures/acm_fit.png

   gm/ID of nfet 120/1.2 at tt against the fitted form. Made by ``make study`` at commit 70bc586.

Output and input resistance
---------------------------

The output resistance is 1/gds of M2 from the operating point with the output held at VDD/2. The input resistance is the magnitude of the input impedance at 1 Hz from .ac. Eq. 6 is drawn with the fitted alpha and with alpha = 1, whose L V_A is the mean of log(Rout Is i_f) over the same range. The paper gives 18 % with alpha fitted, 50 % with alpha = 1 (measured).

.. list-table::
   :header-rows: 1

   * - mirror
     - corner
     - Rout, alpha fitted
     - at i_f
     - Rout, alpha = 1
     - at i_f
   * - nfet 120/1.2
     - tt
     - +23.9 %
     - 0.562
     - +77.1 %
     - 0.01
   * - nfet 120/1.2
     - ss
     - +31.6 %
     - 100
     - +63.1 %
     - 0.01
   * - nfet 120/1.2
     - ff
     - +29.2 %
     - 0.562
     - +86.5 %
     - 0.01
   * - nfet 2/8
     - tt
     - +30.5 %
     - 0.75
     - +101.6 %
     - 0.01
   * - nfet 2/8
     - ss
     - +30.9 %
     - 100
     - +91.9 %
     - 0.01
   * - nfet 2/8
     - ff
     - +33.3 %
     - 0.75
     - +104.4 %
     - 0.01

Made by ``make study`` at commit 70bc586.

.. list-table::
   :header-rows: 1

   * - mirror
     - corner
     - Rin, eq. 7
     - at i_f
   * - nfet 120/1.2
     - tt
     - -12.7 %
     - 100
   * - nfet 120/1.2
     - ss
     - -16.1 %
     - 100
   * - nfet 120/1.2
     - ff
     - -9.3 %
     - 100
   * - nfet 2/8
     - tt
     - -11.7 %
     - 100
   * - nfet 2/8
     - ss
     - -15.4 %
     - 100
   * - nfet 2/8
     - ff
     - -8.0 %
     - 100

Made by ``make study`` at commit 70bc586.

.. figure:: figures/acm_rout.png

   Output resistance against eq. 6 (the paper's Fig. 2). Made by ``make study`` at commit 70bc586.

.. figure:: figures/acm_rin.png

   Input resistance against eq. 7. Made by ``make study`` at commit 70bc586.

Current gain error from VT0 mismatch
------------------------------------

M2's gate sits 10 mV above M1's, which is a VT0 step of -10 mV, and M2's drain follows M1's gate, so that both devices see one VDS and the gain error is that of the offset alone. A copy without the offset stays within 4.3e-09 of unity gain. Eq. 8 is given with either reading of n. The least-squares n is the larger, so with it eq. 8 reads low in weak inversion. The paper gives 40 % at i_f = 1 (BSIM 3.1 simulation), 10 % (measured).

.. list-table::
   :header-rows: 1

   * - mirror
     - corner
     - CGE, eq. 8, n least squares
     - at i_f
     - CGE, eq. 8, n at peak
     - at i_f
   * - nfet 120/1.2
     - tt
     - +14.8 %
     - 100
     - +20.5 %
     - 100
   * - nfet 120/1.2
     - ss
     - +20.1 %
     - 100
     - +22.4 %
     - 100
   * - nfet 120/1.2
     - ff
     - -19.3 %
     - 0.01
     - +21.5 %
     - 100
   * - nfet 2/8
     - tt
     - -13.7 %
     - 4.22
     - +15.6 %
     - 100
   * - nfet 2/8
     - ss
     - +17.8 %
     - 100
     - +18.4 %
     - 100
   * - nfet 2/8
     - ff
     - -18.5 %
     - 0.01
     - +15.2 %
     - 100

Made by ``make study`` at commit 70bc586.

.. figure:: figures/acm_gain_vt0.png

   Gain error of the 10 mV gate offset against eq. 8 (the paper's Fig. 3). Made by ``make study`` at commit 70bc586.

Current gain error from beta mismatch
-------------------------------------

The kit gives nfet_01v8 no beta mismatch, so M2 is drawn 1 % wider than M1 and eq. 9 predicts a gain error of +1 % at every i_f. The simulated error exceeds 1 % most in weak inversion, which points at a threshold that moves with the width, since a threshold step weighs most there (eq. 8).

.. list-table::
   :header-rows: 1

   * - mirror
     - corner
     - CGE, eq. 9
     - at i_f
   * - nfet 120/1.2
     - tt
     - -16.4 %
     - 0.01
   * - nfet 2/8
     - tt
     - -13.9 %
     - 1.78

Made by ``make study`` at commit 70bc586.

.. figure:: figures/acm_gain_beta.png

   Gain error of a 1 % wider M2 against eq. 9 at tt. Made by ``make study`` at commit 70bc586.

Current gain error into a second mirror
---------------------------------------

M2 drives the input of a second mirror, a diode-connected device of M2's size at M2's inversion level, with its bulk on its source and its supply set so that M2's drain sits near VDD/2. The error is the small-signal output current at 1 Hz over that of the same mirror into a short held at the same voltage, minus one. The paper gives minimum 2.5 % at i_f = 0.072 (eq. 11), 2.44 % at i_f = 0.05 (measured).

.. list-table::
   :header-rows: 1

   * - mirror
     - corner
     - CGE, eq. 11
     - at i_f
     - least simulated
     - least from eq. 11
   * - nfet 120/1.2
     - tt
     - -34.9 %
     - 0.01
     - -0.507 % at 5.62
     - -0.494 % at 1.33
   * - nfet 120/1.2
     - ss
     - +33.9 %
     - 100
     - -0.536 % at 4.22
     - -0.563 % at 0.75
   * - nfet 120/1.2
     - ff
     - -46.5 %
     - 0.01
     - -0.502 % at 7.5
     - -0.462 % at 1.33
   * - nfet 2/8
     - tt
     - -49.9 %
     - 0.01
     - -0.226 % at 10
     - -0.224 % at 2.37
   * - nfet 2/8
     - ss
     - -34.6 %
     - 0.01
     - -0.220 % at 7.5
     - -0.241 % at 1.78
   * - nfet 2/8
     - ff
     - -58.0 %
     - 0.01
     - -0.236 % at 13.3
     - -0.225 % at 2.37

Made by ``make study`` at commit 70bc586.

.. figure:: figures/acm_gain_rout.png

   Gain error into a second mirror against eq. 11 (the paper's Fig. 4). Made by ``make study`` at commit 70bc586.

Input voltage
-------------

The input voltage is V_GS of the diode-connected M1. Eq. 22 uses the fitted VT0 and n, and its deviation is given in mV.

.. list-table::
   :header-rows: 1

   * - mirror
     - corner
     - V_in, eq. 22
     - at i_f
   * - nfet 120/1.2
     - tt
     - +13.1 mV
     - 31.6
   * - nfet 120/1.2
     - ss
     - +28.1 mV
     - 42.2
   * - nfet 120/1.2
     - ff
     - +6.2 mV
     - 31.6
   * - nfet 2/8
     - tt
     - +12.2 mV
     - 31.6
   * - nfet 2/8
     - ss
     - +24.2 mV
     - 31.6
   * - nfet 2/8
     - ff
     - +6.1 mV
     - 31.6

Made by ``make study`` at commit 70bc586.

.. figure:: figures/acm_vin.png

   Input voltage against eq. 22. Made by ``make study`` at commit 70bc586.

Noise
-----

The input-referred noise comes from .noise at tt, with the output current sensed into a short. The white level is the least density of each spectrum, between the flicker noise and the rise where the mirror's gain falls, and the flicker corner is the frequency below it where the power density is twice the white level. The paper gives below 20 % (simulation).

.. list-table::
   :header-rows: 1

   * - mirror
     - corner
     - noise, eq. 19
     - at i_f
     - flicker corner (Hz)
     - white level at (Hz)
   * - nfet 120/1.2
     - tt
     - -40.8 %
     - 10
     - 1.92e+03 to 8.42e+06
     - 1.58e+05 to 2.51e+08
   * - nfet 2/8
     - tt
     - -39.3 %
     - 7.5
     - 25.6 to 1.48e+05
     - 3.16e+03 to 5.01e+06

Made by ``make study`` at commit 70bc586.

The white level lies at least 29.8 times above the flicker corner in every spectrum. Where the two are closest, the flicker noise still adds about 1/29.8 of the power density at the white level, so the white level reads that much high there.

.. figure:: figures/acm_noise.png

   Input-referred noise density against eq. 19 at tt (the paper's Fig. 5). Made by ``make study`` at commit 70bc586.

Bandwidth
---------

The bandwidth is the -3 dB frequency of the current gain from .ac at tt, with the output into a short and no capacitance beyond the mirror's own. Eq. 20 gives it as gm1/(2 pi C_in), and the paper takes C_in, the sum of Cgs and Cgb of both devices, as Cox W L (1 + A_I)/2 at every i_f. With the ACM gm, mu Cox phi_t (W/L)(sqrt(1 + i_f) - 1), this is the eq. 20 form

::

   BW = mu phi_t (sqrt(1 + i_f) - 1)/((1 + A_I) pi L^2)

The printed eq. 21 carries an extra factor n, so it is n times the eq. 20 form at every i_f. The least-squares fits at tt give n = 1.509 for nfet 120/1.2 and 1.522 for nfet 2/8. Both forms take the mobility from the fitted Is a square and the oxide capacitance of the model's toxe.

.. list-table::
   :header-rows: 1

   * - mirror
     - bandwidth, eq. 21
     - at i_f
     - bandwidth, eq. 20 form
     - at i_f
   * - nfet 120/1.2
     - +105.9 %
     - 100
     - +36.5 %
     - 100
   * - nfet 2/8
     - +93.2 %
     - 100
     - -33.0 %
     - 0.01

Made by ``make study`` at commit 70bc586.

The table below gives both forms at each decade of i_f, with two ratios beside them: the whole input capacitance read from .ac at 1 Hz over the Cox W L (1 + A_I)/2 = Cox W L of eq. 20 and 21, and the ACM gm over the kit's gm of M1 from the operating point. The input capacitance holds the overlap capacitances, M2's gate-drain capacitance, which the short at the output puts across the input, and the drain junction of M1, none of which eq. 20 keeps. At every decade the eq. 20 form over .ac lies within 4.7 % of the product of the two ratios. At i_f = 100 (nfet 120/1.2 and nfet 2/8 in that order) the input capacitance is 1.25 and 1.17 times Cox W L, the ACM gm is 1.15 and 1.14 times the kit's, and the eq. 20 form deviates by +36.5 % and +27.0 %. At i_f = 0.01 (nfet 120/1.2 and nfet 2/8 in that order) the input capacitance is 0.77 and 0.69 times Cox W L, the ACM gm is 0.99 and 0.99 times the kit's, and the eq. 20 form deviates by -25.8 % and -33.0 %.

.. list-table::
   :header-rows: 1

   * - mirror
     - i_f
     - .ac (Hz)
     - eq. 21 (Hz)
     - deviation
     - eq. 20 form (Hz)
     - deviation
     - C_in over Cox W L
     - gm, ACM over kit
   * - nfet 120/1.2
     - 0.01
     - 1.15e+06
     - 1.29e+06
     - +12.0 %
     - 8.54e+05
     - -25.8 %
     - 0.77
     - 0.99
   * - nfet 120/1.2
     - 0.1
     - 9.22e+06
     - 1.26e+07
     - +36.7 %
     - 8.36e+06
     - -9.4 %
     - 0.91
     - 1.04
   * - nfet 120/1.2
     - 1
     - 7.19e+07
     - 1.07e+08
     - +48.9 %
     - 7.09e+07
     - -1.3 %
     - 1.04
     - 0.99
   * - nfet 120/1.2
     - 10
     - 3.95e+08
     - 5.98e+08
     - +51.5 %
     - 3.97e+08
     - +0.4 %
     - 1.15
     - 0.91
   * - nfet 120/1.2
     - 100
     - 1.14e+09
     - 2.34e+09
     - +105.9 %
     - 1.55e+09
     - +36.5 %
     - 1.25
     - 1.15
   * - nfet 2/8
     - 0.01
     - 2.67e+04
     - 2.72e+04
     - +1.9 %
     - 1.79e+04
     - -33.0 %
     - 0.69
     - 0.99
   * - nfet 2/8
     - 0.1
     - 2.11e+05
     - 2.67e+05
     - +26.4 %
     - 1.75e+05
     - -17.0 %
     - 0.83
     - 1.03
   * - nfet 2/8
     - 1
     - 1.64e+06
     - 2.26e+06
     - +38.2 %
     - 1.49e+06
     - -9.2 %
     - 0.96
     - 0.98
   * - nfet 2/8
     - 10
     - 8.8e+06
     - 1.27e+07
     - +43.7 %
     - 8.31e+06
     - -5.6 %
     - 1.08
     - 0.92
   * - nfet 2/8
     - 100
     - 2.56e+07
     - 4.94e+07
     - +93.2 %
     - 3.25e+07
     - +27.0 %
     - 1.17
     - 1.14

Made by ``make study`` at commit 70bc586.

The gate capacitance of each device from the operating point (cgg) rises from about Cgb in weak inversion to about 2/3 Cox W L in strong inversion. The table below gives that of both devices and the whole input capacitance over every i_f from 0.01 to 100, each over Cox W L.

.. list-table::
   :header-rows: 1

   * - mirror
     - cgg of M1 and M2
     - input capacitance
   * - nfet 120/1.2
     - 0.77 to 1.40
     - 0.77 to 1.25
   * - nfet 2/8
     - 0.77 to 1.40
     - 0.69 to 1.17

Made by ``make study`` at commit 70bc586.

.. figure:: figures/acm_bandwidth.png

   Bandwidth against eq. 21 and the eq. 20 form at tt. Made by ``make study`` at commit 70bc586.

Harmonic distortion
-------------------

Eq. 24 gives the output inversion level for a VT step Delta V_T as ``i_f2 = i_f1 - k g(i_f1)`` with ``k = 2 Delta V_T/(n phi_t)`` and ``g(i) = sqrt(1 + i) - 1``. With ``i_f1 = i + x`` and ``x = A sin(w t)``, the Taylor series of g has ``g'' = -(1 + i)^(-3/2)/4`` and ``g''' = 3 (1 + i)^(-5/2)/8``. The x^2 term gives a second harmonic of amplitude ``k A^2 |g''|/4`` and the x^3 term a third harmonic of amplitude ``k A^3 g'''/24``. Against the input amplitude ``A = m i``, with m the depth of the input current, this is

::

   HD2 = Delta V_T/(8 n phi_t) i/(1 + i)^(3/2) m
   HD3 = Delta V_T/(32 n phi_t) i^2/(1 + i)^(5/2) m^2

which is eq. 25 as printed and eq. 26 with (1 + i)^(5/2), where the paper's text conversion prints (1 + i)^5. kiepair.acm uses 5/2. Note that both equations divide by the input amplitude, while the output fundamental is larger by the factor 1 - Delta V_T/(n phi_t sqrt(1 + i)) of eq. 24. In the runs below it was 8 to 26 % larger than the input amplitude, and the simulated ratios are taken against the output fundamental.

The input is a sine of 0.25 times the bias at one part in 100000 of the eq. 21 bandwidth, and M2's gate sits 10 mV above M1's. The second period of a .tran run is taken on 512 uniform points and its harmonics are read by FFT. A copy of the mirror without the offset gives the floor of the run. The arithmetic is checked in the tests on a made-up waveform of known HD2 and HD3.

.. list-table::
   :header-rows: 1

   * - mirror
     - i_f
     - sine (Hz)
     - HD2
     - eq. 25
     - deviation
     - HD3
     - eq. 26
     - deviation
     - floor HD2, HD3
   * - nfet 120/1.2
     - 0.1
     - 126
     - 5.828e-04
     - 6.941e-04
     - +19.1 %
     - 2.282e-05
     - 3.944e-06
     - -82.7 %
     - 1.8e-06, 2.1e-07
   * - nfet 120/1.2
     - 1
     - 1.07e+03
     - 2.201e-03
     - 2.831e-03
     - +28.6 %
     - 4.359e-05
     - 8.848e-05
     - +103.0 %
     - 1.9e-06, 2.3e-07
   * - nfet 120/1.2
     - 10
     - 5.98e+03
     - 3.090e-03
     - 2.195e-03
     - -29.0 %
     - 1.738e-04
     - 1.247e-04
     - -28.2 %
     - 1.4e-06, 1.6e-07
   * - nfet 2/8
     - 0.1
     - 2.67
     - 4.911e-04
     - 6.880e-04
     - +40.1 %
     - 1.836e-05
     - 3.909e-06
     - -78.7 %
     - 1.7e-06, 2.0e-07
   * - nfet 2/8
     - 1
     - 22.6
     - 2.297e-03
     - 2.806e-03
     - +22.2 %
     - 4.734e-05
     - 8.770e-05
     - +85.3 %
     - 1.8e-06, 2.3e-07
   * - nfet 2/8
     - 10
     - 127
     - 3.031e-03
     - 2.176e-03
     - -28.2 %
     - 1.749e-04
     - 1.236e-04
     - -29.3 %
     - 1.3e-06, 1.5e-07

Made by ``make study`` at commit 70bc586.

.. figure:: figures/acm_distortion.png

   HD2 and HD3 of the 10 mV offset mirror against eq. 25 and 26 at tt. Made by ``make study`` at commit 70bc586.

Second readings
---------------

Each kind of simulated figure is read a second way at one point. A pair that disagrees by more than its tolerance stops the study.

.. list-table::
   :header-rows: 1

   * - figure
     - where
     - first reading
     - second reading
     - difference
     - tolerance
   * - rout
     - nfet 120/1.2 at tt, i_f 1
     - 3.1049e+05
     - 3.106e+05
     - +0.0 %
     - 1 %
   * - rin
     - nfet 120/1.2 at tt, i_f 1
     - 1841.6
     - 1840.9
     - -0.0 %
     - 1 %
   * - gain_vt0
     - nfet 120/1.2 at tt, i_f 1
     - 0.23528
     - 0.23637
     - +0.5 %
     - 5 %
   * - gain_rout
     - nfet 120/1.2 at tt, i_f 1
     - -0.0056788
     - -0.0056788
     - +0.0 %
     - 5 %
   * - vin
     - nfet 120/1.2 at tt, i_f 1
     - 0.57387
     - 0.57584
     - +0.3 %
     - 2 %
   * - bandwidth
     - nfet 120/1.2 at tt, i_f 1
     - 6.9335e+07
     - 7.1864e+07
     - +3.6 %
     - 15 %
   * - noise
     - nfet 120/1.2 at tt, i_f 1, 1.26e+07 Hz
     - 5.5222e-12
     - 5.5222e-12
     - -0.0 %
     - 1 %
   * - rout
     - nfet 2/8 at tt, i_f 1
     - 2.6634e+08
     - 2.6628e+08
     - -0.0 %
     - 1 %
   * - rin
     - nfet 2/8 at tt, i_f 1
     - 7.8688e+05
     - 7.8684e+05
     - -0.0 %
     - 1 %
   * - gain_vt0
     - nfet 2/8 at tt, i_f 1
     - 0.2353
     - 0.23619
     - +0.4 %
     - 5 %
   * - gain_rout
     - nfet 2/8 at tt, i_f 1
     - -0.0028863
     - -0.0028871
     - +0.0 %
     - 5 %
   * - vin
     - nfet 2/8 at tt, i_f 1
     - 0.54148
     - 0.54254
     - +0.2 %
     - 2 %
   * - bandwidth
     - nfet 2/8 at tt, i_f 1
     - 1.5793e+06
     - 1.6369e+06
     - +3.6 %
     - 15 %
   * - noise
     - nfet 2/8 at tt, i_f 1, 2.51e+05 Hz
     - 2.6248e-13
     - 2.6248e-13
     - -0.0 %
     - 1 %

Made by ``make study`` at commit 70bc586.

The readings are: Rout from the operating point's gds and from the slope of a 20 mV drain sweep; Rin from .ac and from 1/(gm + gds) of M1; the offset gain error from the mirror and by hand from the fit sweep, as the current 10 mV further up the gate; the loaded gain error from .ac and from -Rin3/(Rout2 + Rin3) of the operating point; the input voltage from the mirror and from the fit sweep at the same current; the bandwidth from .ac and from the input pole, the input conductance over the input capacitance at 1 Hz; and the noise from .noise and as the output noise over the .ac gain at the same frequency.

Sizing of the dac6 unit
-----------------------

kiepair.acm.sizing.size_unit chooses the unit source M_S of the dac6 array from a table of candidate units. Each candidate is one nfet_01v8 finger with W of 1, 1.5, 2, 2.4, 3 um and L of 4, 5, 6, 7, 8, 10 um. The cascode M_C is held at the drawn 2.4/0.5 um, so the cell of every source up to 2.4 um wide has the height that the cascode sets. The targets are those of the dac6 specification: 6 bits, an LSB of 1 uA, DNL and INL of 0.5 LSB (mean plus three sigma) and a lowest cascode drain of 0.57 V, the 0.6 V output less the drop of the on switch. Every candidate and the cascode are fitted at tt, ss and ff as in the ACM study of the current mirror, one ngspice process with one thread in a run folder of its own under build/study/sizing. Made by ``python3 -m kiepair.study.sizing`` at commit 70bc586.

Figures and rule
~~~~~~~~~~~~~~~~

At each corner the unit sigma is gm/ID of the fitted M_S at the LSB times its VT sigma, the kit's matching constant over sqrt(W L) times the kit's full geometry factor (R10). The cascode's own mismatch is left out, because the source's output resistance degenerates it. DNL and INL are the mean plus three sigma of a Monte Carlo of the binary weighting with 20000 samples and seed 1, each unit current drawn from N(1, sigma) and each bit the sum of its 2^k units, against the endpoint LSB of each sample. The saturation voltage is the ACM value phi_t (sqrt(1 + i_f) + 3). The MID target sits in the middle of its window, from V_DSsat of M_S plus 50 mV up to the lowest cascode drain less V_DSsat of M_C and 50 mV. The VCAS target is the cascode gate voltage for the LSB at that MID, VT0 + n (MID + VP - VS) with one fitted n, which approximates the body effect.

A candidate passes when its DNL and INL stay within half of their targets (0.25 LSB) and its MID window is open, at every corner. The factor of two covers the errors of some ten percent that the matching constant, the fitted gm/ID and the 40-sample sign-off statistic each carry, and the gradients, metal over gates and extraction that the random model leaves out. The choice is the passing candidate of least drawn cell area, because the unit cell sets the array's area, and of the larger gate area where two areas are equal.

Candidates
~~~~~~~~~~

The table gives every candidate with its drawn cell area, read from a unit row drawn in a scratch layout, its unit sigma at tt and at its worst corner, and its DNL and INL at their worst corners.

.. list-table::
   :header-rows: 1

   * - M_S W/L (um)
     - cell area (um2)
     - unit sigma at tt (%)
     - worst unit sigma (%)
     - worst DNL (LSB)
     - worst INL (LSB)
     - verdict
   * - 1/4
     - 24.3
     - 1.97
     - 2.37 (ff)
     - 0.476 (ff)
     - 0.295 (ff)
     - DNL 0.396 LSB at tt, DNL 0.316 LSB at ss, DNL 0.476 LSB at ff, INL 0.295 LSB at ff
   * - 1/5
     - 28.3
     - 1.60
     - 1.92 (ff)
     - 0.387 (ff)
     - 0.240 (ff)
     - DNL 0.321 LSB at tt, DNL 0.255 LSB at ss, DNL 0.387 LSB at ff
   * - 1/6
     - 32.4
     - 1.35
     - 1.62 (ff)
     - 0.326 (ff)
     - 0.203 (ff)
     - DNL 0.271 LSB at tt, DNL 0.326 LSB at ff
   * - 1/7
     - 36.4
     - 1.16
     - 1.41 (ff)
     - 0.283 (ff)
     - 0.175 (ff)
     - DNL 0.283 LSB at ff
   * - 1/8
     - 40.5
     - 1.03
     - 1.24 (ff)
     - 0.250 (ff)
     - 0.155 (ff)
     - pass
   * - 1/10
     - 48.6
     - 0.83
     - 1.01 (ff)
     - 0.203 (ff)
     - 0.126 (ff)
     - no MID window at ss (0.376 to 0.370 V)
   * - 1.5/4
     - 24.3
     - 1.77
     - 2.14 (ff)
     - 0.430 (ff)
     - 0.267 (ff)
     - DNL 0.356 LSB at tt, DNL 0.282 LSB at ss, DNL 0.430 LSB at ff, INL 0.267 LSB at ff
   * - 1.5/5
     - 28.3
     - 1.45
     - 1.75 (ff)
     - 0.352 (ff)
     - 0.218 (ff)
     - DNL 0.291 LSB at tt, DNL 0.352 LSB at ff
   * - 1.5/6
     - 32.4
     - 1.23
     - 1.48 (ff)
     - 0.298 (ff)
     - 0.185 (ff)
     - DNL 0.298 LSB at ff
   * - 1.5/7
     - 36.4
     - 1.06
     - 1.29 (ff)
     - 0.259 (ff)
     - 0.161 (ff)
     - DNL 0.259 LSB at ff
   * - 1.5/8
     - 40.5
     - 0.94
     - 1.14 (ff)
     - 0.229 (ff)
     - 0.142 (ff)
     - pass
   * - 1.5/10
     - 48.6
     - 0.77
     - 0.93 (ff)
     - 0.187 (ff)
     - 0.116 (ff)
     - pass
   * - 2/4
     - 24.3
     - 1.64
     - 2.00 (ff)
     - 0.401 (ff)
     - 0.249 (ff)
     - DNL 0.330 LSB at tt, DNL 0.260 LSB at ss, DNL 0.401 LSB at ff
   * - 2/5
     - 28.3
     - 1.35
     - 1.64 (ff)
     - 0.329 (ff)
     - 0.204 (ff)
     - DNL 0.271 LSB at tt, DNL 0.329 LSB at ff
   * - 2/6
     - 32.4
     - 1.15
     - 1.39 (ff)
     - 0.280 (ff)
     - 0.174 (ff)
     - DNL 0.280 LSB at ff
   * - 2/7
     - 36.4
     - 1.00
     - 1.21 (ff)
     - 0.244 (ff)
     - 0.151 (ff)
     - pass
   * - 2/8 (first sign-off)
     - 40.5
     - 0.89
     - 1.08 (ff)
     - 0.216 (ff)
     - 0.134 (ff)
     - pass
   * - 2/10
     - 48.6
     - 0.73
     - 0.88 (ff)
     - 0.177 (ff)
     - 0.110 (ff)
     - pass
   * - 2.4/4
     - 24.3
     - 1.57
     - 1.91 (ff)
     - 0.383 (ff)
     - 0.238 (ff)
     - DNL 0.315 LSB at tt, DNL 0.383 LSB at ff
   * - 2.4/5
     - 28.3
     - 1.29
     - 1.57 (ff)
     - 0.316 (ff)
     - 0.196 (ff)
     - DNL 0.260 LSB at tt, DNL 0.316 LSB at ff
   * - 2.4/6
     - 32.4
     - 1.10
     - 1.34 (ff)
     - 0.269 (ff)
     - 0.167 (ff)
     - DNL 0.269 LSB at ff
   * - 2.4/7
     - 36.4
     - 0.96
     - 1.17 (ff)
     - 0.235 (ff)
     - 0.146 (ff)
     - pass
   * - 2.4/8
     - 40.5
     - 0.86
     - 1.04 (ff)
     - 0.209 (ff)
     - 0.130 (ff)
     - pass
   * - 2.4/10
     - 48.6
     - 0.70
     - 0.85 (ff)
     - 0.171 (ff)
     - 0.106 (ff)
     - pass
   * - 3/4
     - 27.9
     - 1.48
     - 1.80 (ff)
     - 0.363 (ff)
     - 0.225 (ff)
     - DNL 0.297 LSB at tt, DNL 0.363 LSB at ff
   * - 3/5
     - 32.6
     - 1.23
     - 1.49 (ff)
     - 0.300 (ff)
     - 0.186 (ff)
     - DNL 0.300 LSB at ff
   * - 3/6
     - 37.2
     - 1.05
     - 1.28 (ff)
     - 0.257 (ff)
     - 0.159 (ff)
     - DNL 0.257 LSB at ff
   * - 3/7
     - 41.9
     - 0.92
     - 1.12 (ff)
     - 0.225 (ff)
     - 0.139 (ff)
     - pass
   * - 3/8
     - 46.5
     - 0.82
     - 1.00 (ff)
     - 0.200 (ff)
     - 0.124 (ff)
     - pass
   * - 3/10
     - 55.8
     - 0.67
     - 0.82 (ff)
     - 0.164 (ff)
     - 0.102 (ff)
     - pass

Made by ``python3 -m kiepair.study.sizing`` at commit 70bc586.

Choice
~~~~~~

12 of 30 candidates pass. The choice is M_S 2.4/7 um with M_C 2.4/0.5 um in a cell of 36.4 um2, against the M_S 2/8 um in 40.5 um2 of the first sign-off (M_C 2.4/0.5 um, M_B 0.42/1.75 um). Over the 11 x 9 cells of the array this saves about 401 um2. 1/7, 1.5/7, 2/7 and 2.4/7 share its cell area, and 2.4/7 has the largest gate of those that pass. The next smaller cell, 32.6 um2 (3/5), fails with DNL 0.300 LSB at ff. DNL is worst at ff (-40 C) for every candidate, where the unit sigma is largest.

The chosen unit (M_S 2.4/7 um) at each corner:

.. list-table::
   :header-rows: 1

   * - corner
     - i_f of M_S
     - i_f of M_C
     - gm/ID of M_S (1/V)
     - unit sigma (%)
     - DNL (LSB)
     - INL (LSB)
     - V_DSsat of M_S (V)
     - V_DSsat of M_C (V)
     - MID window (V)
     - MID target (V)
     - VCAS target (V)
   * - tt
     - 12.22
     - 0.882
     - 10.99
     - 0.96
     - 0.194
     - 0.120
     - 0.172
     - 0.113
     - 0.222 to 0.407
     - 0.314
     - 1.096
   * - ss
     - 11.37
     - 0.846
     - 8.71
     - 0.76
     - 0.153
     - 0.095
     - 0.224
     - 0.150
     - 0.274 to 0.370
     - 0.322
     - 1.038
   * - ff
     - 12.69
     - 0.875
     - 13.35
     - 1.17
     - 0.235
     - 0.146
     - 0.135
     - 0.088
     - 0.185 to 0.432
     - 0.308
     - 1.157

Made by ``python3 -m kiepair.study.sizing`` at commit 70bc586.

The first sign-off's unit (M_S 2/8 um) at each corner:

.. list-table::
   :header-rows: 1

   * - corner
     - i_f of M_S
     - i_f of M_C
     - gm/ID of M_S (1/V)
     - unit sigma (%)
     - DNL (LSB)
     - INL (LSB)
     - V_DSsat of M_S (V)
     - V_DSsat of M_C (V)
     - MID window (V)
     - MID target (V)
     - VCAS target (V)
   * - tt
     - 16.91
     - 0.882
     - 9.71
     - 0.89
     - 0.178
     - 0.111
     - 0.187
     - 0.113
     - 0.237 to 0.407
     - 0.322
     - 1.108
   * - ss
     - 15.74
     - 0.846
     - 7.70
     - 0.70
     - 0.142
     - 0.088
     - 0.243
     - 0.150
     - 0.293 to 0.370
     - 0.332
     - 1.053
   * - ff
     - 17.53
     - 0.875
     - 11.78
     - 1.08
     - 0.216
     - 0.134
     - 0.147
     - 0.088
     - 0.197 to 0.432
     - 0.314
     - 1.167

Made by ``python3 -m kiepair.study.sizing`` at commit 70bc586.

MID and VCAS against .op
~~~~~~~~~~~~~~~~~~~~~~~~

The VCAS target rests on the ACM relation with one n. Each corner's target is read a second way in one .op run on the corner's model section: the chosen cascode with its gate at the VCAS target, its drain at 0.57 V and an ideal 1 uA sink at its source, which stands for M_S. A copy of the cascode under the drawn bias diode M_B (0.42/1.75 um, fed 4 uA as ICAS) gives the MID that the drawn bias slice sets. At the VCAS target the simulated MID lies 63 to 112 mV above the MID target. That is outside the MID window at ss (0.385 V), so the VCAS target of the ACM relation can't be used for the bias design as it stands. Under the drawn M_B, MID lies outside its window at ss (0.374 V).

.. list-table::
   :header-rows: 1

   * - corner
     - MID window (V)
     - VCAS target (V)
     - MID target (V)
     - simulated MID (V)
     - difference (mV)
     - VCAS from M_B (V)
     - MID under M_B (V)
   * - tt
     - 0.222 to 0.407
     - 1.096
     - 0.314
     - 0.396
     - +82
     - 0.954
     - 0.278
   * - ss
     - 0.274 to 0.370
     - 1.038
     - 0.322
     - 0.385
     - +63
     - 1.025
     - 0.374
   * - ff
     - 0.185 to 0.432
     - 1.157
     - 0.308
     - 0.420
     - +112
     - 0.906
     - 0.212

Made by ``python3 -m kiepair.study.sizing`` at commit 70bc586.

Unit sigma against Monte Carlo
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each prediction is set beside one deck of 1000 separate instances of nfet_01v8 on the tt_mm section of the kit's combined model library, which signoff loads, with seed 1. Every device sits at VDD/2 on the drain and at the common gate voltage that gives the current in the nominal tt sweep, and the simulated sigma is the sample sigma of the drain currents over their mean. A sigma from 1000 samples has a standard error of about 2.2 percent, and the prediction must lie within 10 percent (R11). The gm/ID of the fit and of the sweep at the same current show how much of each deviation comes from the fitted form.

.. list-table::
   :header-rows: 1

   * - device W/L (um)
     - current (uA)
     - i_f
     - geometry factor
     - gm/ID of the fit (1/V)
     - gm/ID of the sweep (1/V)
     - predicted sigma (%)
     - simulated sigma (%)
     - deviation
     - deviation without the factor
   * - nfet 2/8
     - 1
     - 16.91
     - 1.090
     - 9.71
     - 10.29
     - 0.89
     - 0.97
     - -8.9 %
     - -16.4 %
   * - nfet 0.42/1.75
     - 4
     - 70.69
     - 1.712
     - 5.12
     - 4.61
     - 3.43
     - 3.23
     - +6.3 %
     - -37.9 %

Made by ``python3 -m kiepair.study.sizing`` at commit 70bc586.

Noise budget of dac6
--------------------

The schematic .noise decks hold the committed bias slice and 63 instances of dac6_unit, their drains joined at one output with 10 kOhm to a fixed 1.8 V and 1 pF to ground. IREF is N x 1 uA for N reference units and ICAS is 4 uA, both ideal. A variant of the bias slice with N reference units, each a copy of its first, is written into the deck for N other than the committed slice's 16. The MOS capacitor is nfet_01v8 in 5 um by 10 um fingers with its gate on VBN and source, drain and bulk on VSS, sized by gate area at the kit's Cox (8.325 fF/um2 from toxe). The corners are tt, ss, ff of the dac6 specification. Each run is one ngspice process with one thread in its own folder under build/study/noise. Made by ``python3 -m kiepair.study.noise`` at commit 70bc586.

The added area counts each capacitor finger at 1.3 times its gate area (contacts, tap strip and spacing) and each extra reference unit as one 36.45 um2 unit cell. The kiepair architecture (Starting sizes and budgets) estimates the block at about 9,000 um2 without a capacitor, against the area row's 15,000 um2.

.. list-table::
   :header-rows: 1

   * - case
     - capacitor
     - added area (um2)
     - 1 MHz at tt (nV/rtHz)
     - 1 MHz at ss (nV/rtHz)
     - 1 MHz at ff (nV/rtHz)
     - 1 kHz to 100 MHz at tt (uV rms)
     - eq. 19 at tt (nV/rtHz)
   * - 4 reference units
     - none
     - 0
     - 166.5
     - 170.6
     - 161.1
     - 370.1
     - 100.6
   * - 4 reference units, 2 pF on VBN
     - 5 fingers, 250 um2, 2.08 pF at Cox
     - 325
     - 150.2
     - 151.5
     - 147.3
     - 350.0
     - 90.3
   * - 4 reference units, 5 pF on VBN
     - 12 fingers, 600 um2, 4.99 pF at Cox
     - 780
     - 131.1
     - 130.6
     - 130.3
     - 331.6
     - 78.6
   * - 4 reference units, 9 pF on VBN
     - 22 fingers, 1100 um2, 9.16 pF at Cox
     - 1,430
     - 111.1
     - 110.0
     - 111.5
     - 315.3
     - 66.7
   * - 4 reference units, 15 pF on VBN
     - 36 fingers, 1800 um2, 14.98 pF at Cox
     - 2,340
     - 93.1
     - 92.6
     - 93.6
     - 301.5
     - 56.3
   * - 8 reference units
     - none
     - 146
     - 143.9
     - 153.1
     - 135.5
     - 355.8
     - 88.3
   * - 16 reference units
     - none
     - 437
     - 113.7
     - 123.0
     - 105.7
     - 338.1
     - 70.6
   * - 8 reference units, 9 pF on VBN
     - 22 fingers, 1100 um2, 9.16 pF at Cox
     - 1,576
     - 118.5
     - 121.1
     - 115.1
     - 307.9
     - 71.8

The hand budget uses eq. 19 of Design Tradeoffs of CMOS Current Mirrors Using One-Equation for All-Region Model with the ACM fit of the 2.4/7 source at tt (n 1.517, Is 81.8 nA, so i_f 12.2 at 1 uA). The units' own term is 63 single devices. The reference term is N devices seen through VBN with a current gain of 63/N and a pole at N gm over the VBN capacitance, the gm from the ACM model and the capacitance the sum of every gate on VBN (cgg at the operating point of the same run). Both reach the output through the load's 10 kOhm and 1 pF. The .noise terms sum the sources of each group at 1 MHz from the run's own summary, and they add up to the whole density within 0.01 percent. The cascodes, M_B and the bias dummies are left out of the hand budget, and the .noise table gives their share. The deviation is eq. 19 against the whole .noise term, flicker included.

.. list-table::
   :header-rows: 1

   * - case
     - term
     - eq. 19 (nV/rtHz)
     - .noise (nV/rtHz)
     - of it thermal
     - deviation
   * - plan
     - units
     - 32.1
     - 51.5
     - 50.3
     - -37.6 %
   * - plan
     - reference
     - 94.4
     - 156.7
     - 152.9
     - -39.7 %
   * - plan
     - load
     - 12.8
     - 12.9
     - 12.9
     - -0.0 %
   * - plan
     - cascodes, bias and capacitor
     - left out
     - 18.9
     - 
     - 
   * - cap2
     - units
     - 32.1
     - 51.5
     - 50.2
     - -37.6 %
   * - cap2
     - reference
     - 83.4
     - 139.4
     - 136.1
     - -40.2 %
   * - cap2
     - load
     - 12.8
     - 12.9
     - 12.9
     - -0.0 %
   * - cap2
     - cascodes, bias and capacitor
     - left out
     - 17.5
     - 
     - 
   * - cap5
     - units
     - 32.1
     - 51.5
     - 50.2
     - -37.6 %
   * - cap5
     - reference
     - 70.6
     - 118.9
     - 116.0
     - -40.6 %
   * - cap5
     - load
     - 12.8
     - 12.8
     - 12.8
     - +0.0 %
   * - cap5
     - cascodes, bias and capacitor
     - left out
     - 15.7
     - 
     - 
   * - cap9
     - units
     - 32.1
     - 51.5
     - 50.3
     - -37.6 %
   * - cap9
     - reference
     - 57.0
     - 96.6
     - 94.3
     - -41.0 %
   * - cap9
     - load
     - 12.8
     - 12.8
     - 12.8
     - +0.0 %
   * - cap9
     - cascodes, bias and capacitor
     - left out
     - 13.7
     - 
     - 
   * - cap15
     - units
     - 32.1
     - 51.5
     - 50.3
     - -37.7 %
   * - cap15
     - reference
     - 44.4
     - 75.5
     - 73.7
     - -41.3 %
   * - cap15
     - load
     - 12.8
     - 12.8
     - 12.8
     - +0.0 %
   * - cap15
     - cascodes, bias and capacitor
     - left out
     - 11.8
     - 
     - 
   * - ref8
     - units
     - 32.1
     - 51.7
     - 50.5
     - -37.9 %
   * - ref8
     - reference
     - 81.3
     - 133.2
     - 130.0
     - -39.0 %
   * - ref8
     - load
     - 12.8
     - 12.9
     - 12.9
     - -0.1 %
   * - ref8
     - cascodes, bias and capacitor
     - left out
     - 12.1
     - 
     - 
   * - ref16
     - units
     - 32.1
     - 51.8
     - 50.6
     - -38.0 %
   * - ref16
     - reference
     - 61.6
     - 100.1
     - 97.7
     - -38.5 %
   * - ref16
     - load
     - 12.8
     - 12.9
     - 12.9
     - -0.0 %
   * - ref16
     - cascodes, bias and capacitor
     - left out
     - 7.2
     - 
     - 
   * - ref8_cap9
     - units
     - 32.1
     - 51.7
     - 50.4
     - -37.8 %
   * - ref8_cap9
     - reference
     - 62.9
     - 105.2
     - 102.7
     - -40.2 %
   * - ref8_cap9
     - load
     - 12.8
     - 12.9
     - 12.9
     - -0.0 %
   * - ref8_cap9
     - cascodes, bias and capacitor
     - left out
     - 11.1
     - 
     - 

The pole of VBN is read a second way from .ac, as the -3 dB frequency of the VBN impedance seen from IREF.

.. list-table::
   :header-rows: 1

   * - case
     - VBN capacitance (pF)
     - pole, hand (MHz)
     - pole, .ac (MHz)
     - deviation
   * - plan
     - 6.35
     - 1.102
     - 1.175
     - -6.2 %
   * - cap2
     - 8.08
     - 0.866
     - 0.922
     - -6.1 %
   * - cap5
     - 10.51
     - 0.666
     - 0.709
     - -6.1 %
   * - cap9
     - 13.99
     - 0.500
     - 0.532
     - -5.9 %
   * - cap15
     - 18.85
     - 0.371
     - 0.395
     - -6.0 %
   * - ref8
     - 6.72
     - 2.083
     - 2.276
     - -8.5 %
   * - ref16
     - 7.46
     - 3.749
     - 4.256
     - -11.9 %
   * - ref8_cap9
     - 14.36
     - 0.975
     - 1.048
     - -7.0 %

Eq. 19 reads 38 to 41 percent below the kit's noise for both device terms. Channel thermal noise makes up at least 95 percent of the power of each of those .noise terms, and the hand pole lies within 12 percent of the .ac pole, so the gap lies in the kit's channel noise against the ACM form. The section Noise above finds a gap of about the same size in the input-referred noise of the 2/8 mirror. The load term matches 4kTR through the 1 pF pole.

More reference units lower the gain from the reference by N but raise the VBN pole by N, so above the pole their noise at the output grows as the root of N. With 9 pF on VBN the pole lies below 1 MHz, and 8 reference units give 118.5 nV/rtHz against 111.1 nV/rtHz with 4.

Choice
~~~~~~

The rule steps from the plan to the case that saves most noise at 1 MHz and tt for each added um2, as long as each further 100 um2 saves at least 2 percent of the plan's noise, and it never takes a case on which full_scale would miss the planted open reference cascode gate.

The chosen case is 16 reference units (ref16). It lowers the noise at 1 MHz from 166.5 to 113.7 nV/rtHz at tt (from 170.6 to 123.0 nV/rtHz at the worst corner) for 437 um2, about 7.2 percent of the plan's noise for each 100 um2, which brings the plan's estimate of the block to about 9,437 um2.

A VBN capacitor alone costs more area for each nV/rtHz saved. The best rate among them is 3.0 percent for each 100 um2 (cap2), and the lowest noise is 93.1 nV/rtHz for 2,340 um2 (cap15). A capacitor keeps 4 reference units, so the planted fault stays at 84 uA.

With 16 reference units, an open reference cascode gate moves full scale to 63 x 16/15 = 67.2 uA, 1.05 uA above the full_scale row's 66.15 uA, so the row still catches the planted fault cascode_gate_open_reference. The row stops catching it from 21 reference units, where 63 x 21/20 is exactly 66.15 uA.

Mismatch of the library mirrors
-------------------------------

The mismatch sigma of each signed-off mirror is predicted through eq. 8 of Design Tradeoffs of CMOS Current Mirrors Using One-Equation for All-Region Model (section 2), the current gain error of a threshold step, which equals gm/ID times the step. The step's sigma is the kit's matching constant over the root of the gate area with the kit's geometry factor (the pfet's mismatch has none). In a 1:4 mirror the step lies between the mean of the four output units and the input unit, so its sigma is the unit's VT sigma times the root of 1 + 1/4. In the cascoded 1:1 mirror it is the root of 2 times the source's VT sigma. i_f, n, L V_A and alpha come from the ACM fits of each size at tt (build/study/mirrors).

A cascode's threshold step moves the drain of its source device by the step over n, which the source's gds/ID turns into a current error. The table adds this term for the cascoded mirror with gds/ID from the fit at a drain of VDD/2. The source's drain sits lower in the cell, where gds is larger, so the term reads low. It would have to grow 21-fold to add 1 percent to the predicted sigma.

The simulated sigma is the sample sigma of error_pct from ``signoff sim signoff/primitives.toml BENCH --samples 100 -j 2`` on the extracted cells in a clean clone at commit 70bc586, which signoff prints rounded to two decimals. The same run of this study started the signoff runs (--run). Each sigma is recomputed from the 100 sample logs and rounds to the printed value. The deviation is the predicted sigma over the simulated one, minus one. With 100 samples a sample sigma lies within -13.9 % and +13.9 % of the true sigma at 95 percent confidence, so a deviation from -12.2 % to +16.2 % is within the sampling error. Made by ``python3 -m kiepair.study.mirrors`` at commit 70bc586.

.. list-table::
   :header-rows: 1

   * - structure
     - devices
     - i_f
     - VT sigma (mV)
     - predicted sigma (%)
     - simulated sigma (%)
     - deviation
     - with the sweep's gm/ID
   * - nfet_mirror4
     - nfet 2/2, one in and 4 out, 2 uA each
     - 8.4
     - 1.893
     - 2.66
     - 3.017 (mirror, printed 3.02)
     - -11.8 %
     - 2.94 %, -2.6 %
   * - pfet_mirror4
     - pfet 2/2, one in and 4 out, 2 uA each
     - 15.7
     - 2.928
     - 2.46
     - 2.539 (pmirror, printed 2.54)
     - -3.3 %
     - 2.56 %, +0.8 %
   * - nfet_cascode
     - nfet 2/2 sources, nfet 2/1 cascodes, 5 uA
     - 21.0
     - 1.893
     - 2.41 (cascodes 0.016)
     - 2.331 (cascode, printed 2.33)
     - +3.2 %
     - 2.53 %, +8.3 %

The last column repeats the prediction with gm/ID read from the fit sweep at the mirror's current in place of the ACM form, which separates the error of the model's gm/ID from that of the kit's mismatch.

The ACM fits at tt:

.. list-table::
   :header-rows: 1

   * - device
     - n
     - Is (nA)
     - L V_A (V)
     - alpha
   * - nfet 2/1
     - 1.501
     - 467.1
     - 8.30
     - 0.885
   * - nfet 2/2
     - 1.511
     - 237.6
     - 9.57
     - 0.820
   * - pfet 2/2
     - 2.029
     - 127.7
     - 63.66
     - 0.990

signoff printed these lines:

::

   mirror tt mismatch: error_pct=-7.347..6.6621(sigma 3.02)
   pmirror tt mismatch: error_pct=-6.3075..5.4714(sigma 2.54)
   cascode tt mismatch: rout_mohm=58.343..94.382(sigma 6.74), error_pct=-6.4004..5.6443(sigma 2.33)

Running the study
-----------------

Run ``make study`` to repeat every run and write this page and its figures in doc/figures. It runs the sizing, noise and mirror studies first (``python3 -m kiepair.study.sizing``, ``python3 -m kiepair.study.noise`` and ``python3 -m kiepair.study.mirrors --clone . --run``), each of which writes its section into build/study, and this page takes those sections only when they were made at the same commit. The short form, ``python3 -m kiepair.study.acm --short``, runs the 2/8 source of the first dac6 unit at tt and five inversion levels with one distortion run, checks both readings of n against the stated range of 1.3 to 1.8 and every second reading, and fails on a figure that is not finite. ``make test`` runs it.
