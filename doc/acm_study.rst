ACM study of the current mirror
===============================

The all-region (ACM) model of the simple current mirror in Design Tradeoffs of CMOS Current Mirrors Using One-Equation for All-Region Model (sections 1 and 2) is implemented in kiepair.acm and fitted to the kit's nfet_01v8 and pfet_01v8. Each figure of the model is set beside an ngspice run of the same mirror on the kit's combined model library, which signoff loads. The model guides sizing and never gates a release.

Every run is one ngspice process with one thread in a run folder of its own under build/study/acm. The corners are those of the dac6 specification: tt at 1.8 V and 27 C, ss at 1.62 V and 125 C, and ff at 1.98 V and -40 C. A deviation is the model's value minus the simulated one, as a share of the simulated one, and each table gives the largest magnitude over i_f from 0.01 to 100. Made by ``make study`` at commit 91ecb87.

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

Made by ``make study`` at commit 91ecb87.

.. figure:: figures/acm_fit.png

   gm/ID of nfet 120/1.2 at tt against the fitted form. Made by ``make study`` at commit 91ecb87.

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

Made by ``make study`` at commit 91ecb87.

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

Made by ``make study`` at commit 91ecb87.

.. figure:: figures/acm_rout.png

   Output resistance against eq. 6 (the paper's Fig. 2). Made by ``make study`` at commit 91ecb87.

.. figure:: figures/acm_rin.png

   Input resistance against eq. 7. Made by ``make study`` at commit 91ecb87.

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

Made by ``make study`` at commit 91ecb87.

.. figure:: figures/acm_gain_vt0.png

   Gain error of the 10 mV gate offset against eq. 8 (the paper's Fig. 3). Made by ``make study`` at commit 91ecb87.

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

Made by ``make study`` at commit 91ecb87.

.. figure:: figures/acm_gain_beta.png

   Gain error of a 1 % wider M2 against eq. 9 at tt. Made by ``make study`` at commit 91ecb87.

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

Made by ``make study`` at commit 91ecb87.

.. figure:: figures/acm_gain_rout.png

   Gain error into a second mirror against eq. 11 (the paper's Fig. 4). Made by ``make study`` at commit 91ecb87.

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

Made by ``make study`` at commit 91ecb87.

.. figure:: figures/acm_vin.png

   Input voltage against eq. 22. Made by ``make study`` at commit 91ecb87.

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

Made by ``make study`` at commit 91ecb87.

The white level lies at least 29.8 times above the flicker corner in every spectrum. Where the two are closest, the flicker noise still adds about 1/29.8 of the power density at the white level, so the white level reads that much high there.

.. figure:: figures/acm_noise.png

   Input-referred noise density against eq. 19 at tt (the paper's Fig. 5). Made by ``make study`` at commit 91ecb87.

Bandwidth
---------

The bandwidth is the -3 dB frequency of the current gain from .ac at tt, with the output into a short and no capacitance beyond the mirror's own. Eq. 21 as printed is used, with the mobility taken from the fitted Is a square and the oxide capacitance of the model's toxe. Eq. 21 keeps only Cgs and Cgb of both devices and takes their sum as Cox W L (1 + A_I)/2 at every i_f. It leaves out the overlap capacitances, M2's gate-drain capacitance, which the short at the output puts across the input, and the drain junction of M1. Those add to the input node, so eq. 21 reads high, most of all in strong inversion, where the gate capacitance also rises from about Cgb to about 2/3 Cox W L. There the kit's gm also falls below the ACM value, as the Rin table shows, which adds to the deviation. Note that eq. 20 with Cox W L (1 + A_I)/2 and the ACM gm gives mu phi_t rather than the printed mu n phi_t.

.. list-table::
   :header-rows: 1

   * - mirror
     - bandwidth, eq. 21
     - at i_f
   * - nfet 120/1.2
     - +105.9 %
     - 100
   * - nfet 2/8
     - +93.2 %
     - 100

Made by ``make study`` at commit 91ecb87.

The table below gives, over the same range of i_f, the gate capacitance of both devices from the operating point (cgg) and the whole input capacitance read from .ac at 1 Hz, each over the Cox W L (1 + A_I)/2 = Cox W L that eq. 21 assumes.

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

Made by ``make study`` at commit 91ecb87.

.. figure:: figures/acm_bandwidth.png

   Bandwidth against eq. 21 at tt. Made by ``make study`` at commit 91ecb87.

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

Made by ``make study`` at commit 91ecb87.

.. figure:: figures/acm_distortion.png

   HD2 and HD3 of the 10 mV offset mirror against eq. 25 and 26 at tt. Made by ``make study`` at commit 91ecb87.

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

Made by ``make study`` at commit 91ecb87.

The readings are: Rout from the operating point's gds and from the slope of a 20 mV drain sweep; Rin from .ac and from 1/(gm + gds) of M1; the offset gain error from the mirror and by hand from the fit sweep, as the current 10 mV further up the gate; the loaded gain error from .ac and from -Rin3/(Rout2 + Rin3) of the operating point; the input voltage from the mirror and from the fit sweep at the same current; the bandwidth from .ac and from the input pole, the input conductance over the input capacitance at 1 Hz; and the noise from .noise and as the output noise over the .ac gain at the same frequency.

Running the study
-----------------

Run ``make study`` to repeat every run and write this page and its figures in doc/figures. The short form, ``python3 -m kiepair.study.acm --short``, runs the dac6 unit source at tt and five inversion levels with one distortion run, checks both readings of n against the stated range of 1.3 to 1.8 and every second reading, and fails on a figure that is not finite. ``make test`` runs it.
