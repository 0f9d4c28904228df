Ripple spectra
==============

This page was written by scripts/spectra.py (make spectra), and every figure on it comes from the real-number model (model/ldo_model.sv in model/tb_spectra.sv) at tt, ss_cold, ss_hot, ff_hot and loads of 0.1 mA and 10 mA, with the parameters of the `signoff sim signoff/letsplit.toml model --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 3 --out build/spectra_params` run in build/spectra_params/spec/model/<corner>_iload_<load>/params.svh. Edit the script, not this page.

The model starts at its operating point (START_SETTLED) with the supply at the corner's operating point (VDD_OP) and the load at ILOAD_OP. Each stimulus runs for 20 us to settle, and the next 100 us are recorded every 1 ns. The window holds whole periods of every tone and resolves 10 kHz, and model/tones.py reads each tone from it by a DFT. Tone amplitudes are peak values, and the spectrum plotted is one FFT of the same record.

=============  =====  ====================================================  =========================================================
stimulus       input  shape                                                 tones
=============  =====  ====================================================  =========================================================
buck ripple    vdd    100 mVpp triangle at 1, 2, 5, 10 MHz                  odd harmonics up to 50 MHz
column spikes  iload  2 mA for 50 ns at half height, 5 ns edges, at 50 kHz  harmonics 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 20, 50, 100, 200
=============  =====  ====================================================  =========================================================

The line rate of 50 kHz is a line time of 20 us, which a sensor of about 1100 lines reaches at 45 frames per second. The spike has a flat top of 45 ns between linear edges.

A supply tone from 10 kHz to 10 MHz misses when its attenuation (vout over vdd at that tone) is above the specification's -26 dB. Tones above 10 MHz are listed but not judged. The limit is on supply rejection, so the load tones are given as vout in mV and as output impedance, with no verdict. At 0.1 mA the spike is 20 times the load and the response is not small-signal, so the impedance there is only the ratio of the two tones.

Summary
-------

Ripple is the peak-to-peak vout over the window. The worst attenuation is taken over the tones from 10 kHz to 10 MHz, and a miss is counted for each of them above -26 dB.

=======  ======  ==========  ===========  ==================  ======================  ========  ======
corner   load    buck (MHz)  vdd low (V)  vout ripple (mVpp)  worst attenuation (dB)  at (MHz)  misses
=======  ======  ==========  ===========  ==================  ======================  ========  ======
tt       0.1 mA  1           1.750        0.90                -38.2                   7         0
tt       0.1 mA  2           1.750        0.92                -38.1                   6         0
tt       0.1 mA  5           1.750        0.92                -38.2                   5         0
tt       0.1 mA  10          1.750        1.05                -38.6                   10        0
tt       10 mA   1           1.748        2.08                -29.7                   9         0
tt       10 mA   2           1.748        2.87                -29.4                   10        0
tt       10 mA   5           1.748        3.58                -30.8                   5         0
tt       10 mA   10          1.748        4.36                -29.4                   10        0
ss_cold  0.1 mA  1           1.650        1.08                -37.3                   5         0
ss_cold  0.1 mA  2           1.650        1.16                -37.4                   6         0
ss_cold  0.1 mA  5           1.650        1.03                -37.2                   5         0
ss_cold  0.1 mA  10          1.650        1.07                -38.4                   10        0
ss_cold  10 mA   1           1.648        1.06                -27.3                   9         0
ss_cold  10 mA   2           1.648        1.52                -26.7                   10        0
ss_cold  10 mA   5           1.648        2.18                -30.8                   5         0
ss_cold  10 mA   10          1.648        3.22                -26.7                   10        0
ss_hot   0.1 mA  1           1.650        0.24                -38.7                   5         0
ss_hot   0.1 mA  2           1.650        0.54                -38.7                   6         0
ss_hot   0.1 mA  5           1.650        1.06                -38.7                   5         0
ss_hot   0.1 mA  10          1.650        1.03                -39.5                   10        0
ss_hot   10 mA   1           1.648        1.98                -22.2                   9         3
ss_hot   10 mA   2           1.648        2.46                -22.3                   10        2
ss_hot   10 mA   5           1.648        3.63                -29.5                   5         0
ss_hot   10 mA   10          1.648        5.27                -25.6                   10        1
ff_hot   0.1 mA  1           1.900        3.32                -29.2                   1         0
ff_hot   0.1 mA  2           1.900        3.14                -29.4                   2         0
ff_hot   0.1 mA  5           1.900        2.62                -30.4                   5         0
ff_hot   0.1 mA  10          1.900        1.91                -32.8                   10        0
ff_hot   10 mA   1           1.898        2.06                -30.0                   9         0
ff_hot   10 mA   2           1.898        2.98                -29.8                   10        0
ff_hot   10 mA   5           1.898        3.60                -30.5                   5         0
ff_hot   10 mA   10          1.898        4.16                -29.7                   10        0
=======  ======  ==========  ===========  ==================  ======================  ========  ======

At ss_cold and ss_hot the supply's operating point is the bottom of its range, so the troughs of the triangle reach 1.65 V, under the 1.7 V minimum.

For the spikes, the largest vout tone is taken over the listed harmonics up to 10 MHz.

=======  ======  ==================  =================  ========  ===============
corner   load    vout ripple (mVpp)  largest tone (mV)  at (kHz)  impedance (Ohm)
=======  ======  ==================  =================  ========  ===============
tt       0.1 mA  81.58               0.4507             1000      45.25
tt       10 mA   19.70               0.0582             5000      6.47
ss_cold  0.1 mA  81.01               0.4638             2500      47.61
ss_cold  10 mA   17.31               0.0453             2500      4.65
ss_hot   0.1 mA  122.98              0.6994             1000      70.23
ss_hot   10 mA   23.39               0.0695             2500      7.13
ff_hot   0.1 mA  103.59              0.6055             1000      60.80
ff_hot   10 mA   22.01               0.0713             5000      7.93
=======  ======  ==================  =================  ========  ===============

.. image:: spectra.png
   :alt: attenuation of the buck tones and vout at the spike harmonics, tt

The left plot is the attenuation at every buck tone and the right one the vout amplitude at every harmonic of the line rate up to 50 MHz, both at tt. The spike spectrum has nulls at multiples of 20 MHz (the inverse of the spike width).

Buck tones at tt, 0.1 mA
------------------------

Parameters from build/spectra_params/spec/model/tt_iload_0.0001/params.svh.

==========  ========  ==========  ========  =========  ================  ============
buck (MHz)  harmonic  tone (MHz)  vdd (mV)  vout (mV)  attenuation (dB)  spec
==========  ========  ==========  ========  =========  ================  ============
1           1         1           40.529    0.3715     -40.8             met
1           3         3           4.503     0.0498     -39.1             met
1           5         5           1.621     0.0199     -38.2             met
1           7         7           0.827     0.0102     -38.2             met
1           9         9           0.500     0.0060     -38.5             met
1           11        11          0.335     0.0039     -38.8             outside band
1           13        13          0.240     0.0027     -39.0             outside band
1           15        15          0.180     0.0020     -39.1             outside band
1           17        17          0.140     0.0016     -39.1             outside band
1           19        19          0.112     0.0013     -39.0             outside band
1           21        21          0.092     0.0010     -38.9             outside band
1           23        23          0.077     0.0009     -38.8             outside band
1           25        25          0.065     0.0008     -38.6             outside band
1           27        27          0.056     0.0007     -38.5             outside band
1           29        29          0.048     0.0006     -38.4             outside band
1           31        31          0.042     0.0005     -38.3             outside band
1           33        33          0.037     0.0005     -38.2             outside band
1           35        35          0.033     0.0004     -38.1             outside band
1           37        37          0.030     0.0004     -38.1             outside band
1           39        39          0.027     0.0003     -38.0             outside band
1           41        41          0.024     0.0003     -38.0             outside band
1           43        43          0.022     0.0003     -37.9             outside band
1           45        45          0.020     0.0003     -37.9             outside band
1           47        47          0.018     0.0002     -37.9             outside band
1           49        49          0.017     0.0002     -37.8             outside band
2           1         2           40.529    0.4137     -39.8             met
2           3         6           4.504     0.0558     -38.1             met
2           5         10          1.622     0.0190     -38.6             met
2           7         14          0.828     0.0093     -39.0             outside band
2           9         18          0.501     0.0056     -39.0             outside band
2           11        22          0.335     0.0038     -38.8             outside band
2           13        26          0.240     0.0028     -38.6             outside band
2           15        30          0.181     0.0022     -38.4             outside band
2           17        34          0.141     0.0017     -38.2             outside band
2           19        38          0.113     0.0014     -38.0             outside band
2           21        42          0.092     0.0012     -37.9             outside band
2           23        46          0.077     0.0010     -37.9             outside band
2           25        50          0.065     0.0008     -37.8             outside band
5           1         5           40.532    0.5002     -38.2             met
5           3         15          4.506     0.0502     -39.1             outside band
5           5         25          1.624     0.0190     -38.6             outside band
5           7         35          0.830     0.0103     -38.1             outside band
5           9         45          0.504     0.0064     -37.9             outside band
10          1         10          40.541    0.4769     -38.6             met
10          3         30          4.516     0.0545     -38.4             outside band
10          5         50          1.634     0.0209     -37.8             outside band
==========  ========  ==========  ========  =========  ================  ============

Spike tones at tt, 0.1 mA
-------------------------

========  ==========  ==========  =========  ===============
harmonic  tone (kHz)  iload (mA)  vout (mV)  impedance (Ohm)
========  ==========  ==========  =========  ===============
1         50          0.0100      0.0775     7.745
2         100         0.0100      0.1671     16.709
3         150         0.0100      0.2384     23.842
4         200         0.0100      0.2862     28.623
5         250         0.0100      0.3188     31.889
6         300         0.0100      0.3427     34.285
7         350         0.0100      0.3614     36.154
8         400         0.0100      0.3764     37.669
9         450         0.0100      0.3890     38.928
10        500         0.0100      0.3995     39.991
20        1000        0.0100      0.4507     45.253
50        2500        0.0097      0.4411     45.271
100       5000        0.0090      0.3474     38.618
200       10000       0.0063      0.1900     29.956
========  ==========  ==========  =========  ===============

Buck tones at tt, 10 mA
-----------------------

Parameters from build/spectra_params/spec/model/tt_iload_0.01/params.svh.

==========  ========  ==========  ========  =========  ================  ============
buck (MHz)  harmonic  tone (MHz)  vdd (mV)  vout (mV)  attenuation (dB)  spec
==========  ========  ==========  ========  =========  ================  ============
1           1         1           40.529    0.8426     -33.6             met
1           3         3           4.503     0.1191     -31.6             met
1           5         5           1.621     0.0466     -30.8             met
1           7         7           0.827     0.0254     -30.3             met
1           9         9           0.500     0.0164     -29.7             met
1           11        11          0.335     0.0118     -29.0             outside band
1           13        13          0.240     0.0092     -28.3             outside band
1           15        15          0.180     0.0076     -27.5             outside band
1           17        17          0.140     0.0065     -26.7             outside band
1           19        19          0.112     0.0057     -25.8             outside band
1           21        21          0.092     0.0052     -25.0             outside band
1           23        23          0.077     0.0048     -24.1             outside band
1           25        25          0.065     0.0045     -23.3             outside band
1           27        27          0.056     0.0042     -22.5             outside band
1           29        29          0.048     0.0040     -21.7             outside band
1           31        31          0.042     0.0038     -21.0             outside band
1           33        33          0.037     0.0036     -20.3             outside band
1           35        35          0.033     0.0035     -19.6             outside band
1           37        37          0.030     0.0033     -19.0             outside band
1           39        39          0.027     0.0032     -18.4             outside band
1           41        41          0.024     0.0031     -17.8             outside band
1           43        43          0.022     0.0030     -17.2             outside band
1           45        45          0.020     0.0030     -16.7             outside band
1           47        47          0.018     0.0029     -16.1             outside band
1           49        49          0.017     0.0028     -15.6             outside band
2           1         2           40.529    1.0091     -32.1             met
2           3         6           4.504     0.1340     -30.5             met
2           5         10          1.622     0.0551     -29.4             met
2           7         14          0.828     0.0332     -27.9             outside band
2           9         18          0.501     0.0244     -26.3             outside band
2           11        22          0.335     0.0199     -24.5             outside band
2           13        26          0.240     0.0172     -22.9             outside band
2           15        30          0.181     0.0154     -21.4             outside band
2           17        34          0.141     0.0141     -20.0             outside band
2           19        38          0.113     0.0131     -18.7             outside band
2           21        42          0.092     0.0123     -17.5             outside band
2           23        46          0.077     0.0117     -16.4             outside band
2           25        50          0.065     0.0111     -15.4             outside band
5           1         5           40.532    1.1697     -30.8             met
5           3         15          4.506     0.1892     -27.5             outside band
5           5         25          1.624     0.1113     -23.3             outside band
5           7         35          0.830     0.0865     -19.6             outside band
5           9         45          0.504     0.0738     -16.7             outside band
10          1         10          40.541    1.3806     -29.4             met
10          3         30          4.516     0.3858     -21.4             outside band
10          5         50          1.634     0.2784     -15.4             outside band
==========  ========  ==========  ========  =========  ================  ============

Spike tones at tt, 10 mA
------------------------

========  ==========  ==========  =========  ===============
harmonic  tone (kHz)  iload (mA)  vout (mV)  impedance (Ohm)
========  ==========  ==========  =========  ===============
1         50          0.0100      0.0037     0.372
2         100         0.0100      0.0076     0.762
3         150         0.0100      0.0115     1.146
4         200         0.0100      0.0152     1.515
5         250         0.0100      0.0187     1.866
6         300         0.0100      0.0219     2.195
7         350         0.0100      0.0250     2.503
8         400         0.0100      0.0279     2.788
9         450         0.0100      0.0305     3.050
10        500         0.0100      0.0329     3.291
20        1000        0.0100      0.0476     4.782
50        2500        0.0097      0.0578     5.937
100       5000        0.0090      0.0582     6.467
200       10000       0.0063      0.0432     6.811
========  ==========  ==========  =========  ===============

Misses at the other corners
---------------------------

Every buck tone that misses at the other corners is listed here. All of their tones are written to build/spectra/<corner>_iload_<load>/tones.txt.

======  =====  ==========  ========  ==========  ========  =========  ================  ====
corner  load   buck (MHz)  harmonic  tone (MHz)  vdd (mV)  vout (mV)  attenuation (dB)  spec
======  =====  ==========  ========  ==========  ========  =========  ================  ====
ss_hot  10 mA  1           5         5           1.621     0.0938     -24.7             miss
ss_hot  10 mA  1           7         7           0.827     0.0623     -22.5             miss
ss_hot  10 mA  1           9         9           0.500     0.0388     -22.2             miss
ss_hot  10 mA  2           3         6           4.504     0.2878     -23.9             miss
ss_hot  10 mA  2           5         10          1.622     0.1246     -22.3             miss
ss_hot  10 mA  10          1         10          40.541    2.1297     -25.6             miss
======  =====  ==========  ========  ==========  ========  =========  ================  ====
