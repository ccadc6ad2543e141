=====================================
tailmirror: 1:4 nfet current mirror
=====================================

1. Design
=========

``tailmirror`` is the tail current mirror of the error amplifier. It is drawn
by the package's own ``mirror`` primitive from the user's command::

    adaptivetiles tile mirror --dev nfet_01v8 --w 2 --l 1 --ratio 1:4 \
        --pattern ABBBBA --dummies 1 -o build/tailmirror

Device A is diode connected and takes the input current. Device B is the
output. Every finger is 1 um wide and 1 um long, so A is two fingers (2 um in
all) and B is eight fingers (8 um in all, two in each B slot). One dummy
finger sits at each row end with every terminal on VSS.

The ports are listed in the following table.

======  ==========================================
Port    Use
======  ==========================================
IN      input current, drain and gate of A, gate of B
OUT     output current, drain of B
VSS     sources, body, substrate taps and dummies
======  ==========================================

2. Operating point of the bench
===============================

The amplifier tail takes 60 nA, so the bench feeds 15 nA into IN and holds OUT
at the voltage of IN. The unit current of the tile is about
Ispec = 2 n uCox VT^2 W/L, about 1.2 uA for A with uCox of 330 uA/V2 and n of
1.3, so the inversion coefficient is near 0.013 and both devices are in weak
inversion. Their transconductance efficiency is then gm/ID = 1/(n VT), which
is 26 to 30 per volt at 27 C for n between 1.3 and 1.5.

3. Estimates and limits
=======================

3.1 Systematic ratio error
--------------------------

With equal drain voltages, every finger of A and B sees the same bias, so the
output is exactly four times the input for identical fingers. The fingers of
the extracted netlist differ only in their junction areas (edge fingers have
wider end regions), which change leakage and capacitance, not the DC drain
current. Junction leakage of the OUT diffusion (under 1 um2) stays in the fA
range even at 85 C, six orders below 15 nA. The estimate of the systematic
error is therefore under 0.01%.

The limit is set at +-0.5% at each of ``tt``, ``ss_cold`` and ``ff_hot``.
It holds fifty times the estimate, because the bench also sees the small
extracted wiring capacitance and any numerical error of the operating point,
while still catching a lost or added finger (12.5%).

3.2 Spread over mismatch
------------------------

The kit's mismatch model shifts the threshold of each finger by a Gaussian of
sigma 3.356 mV um / sqrt(W L), scaled by its width and length factors. For a
finger of 1 um by 1 um those factors are 1.056, 1.210 and 1.055, so each finger
has 4.52 mV. Fingers are independent, so A has 4.52/sqrt(2) = 3.20 mV and B
has 4.52/sqrt(8) = 1.60 mV, and the difference has 3.58 mV.

In weak inversion the ratio error follows the threshold difference through
gm/ID, so its sigma is 3.58 mV times 26 to 30 per volt, that is 9.2% to 10.7%.
A sample sigma from 30 samples carries about 13% relative error, so the upper
limit is 1.3 times the high estimate and the lower limit half the low
estimate. The lower limit catches a bench in which mismatch is not applied or
is applied at half its size.

The limits of both rows are listed in the following table.

==============  ========================  ===================  =====  =====  ====
Row             Figure                    Corners              Min    Max    Unit
==============  ========================  ===================  =====  =====  ====
ratio_err       mirror.ratio_err_pct      tt, ss_cold, ff_hot  -0.5   0.5    %
ratio_spread    sigma of                  tt, 30 samples       4.5    14     %
                mirror.ratio_err_pct
==============  ========================  ===================  =====  =====  ====

These estimates and limits were written before the bench was first run.

4. Results
==========

The figures below come from ``signoff run signoff/tiles.toml`` on the netlist
that Magic extracted from ``build/tailmirror.gds``, as run in CI. They are
listed in the following table.

==============  ==========  =====================  ==========
Row             Corner      Value                  Limit
==============  ==========  =====================  ==========
ratio_err       tt          -0.0000081%            +-0.5%
ratio_err       ss_cold     -0.00000002%           +-0.5%
ratio_err       ff_hot      -0.0036%               +-0.5%
ratio_spread    tt          sigma 9.99%            4.5 to 14%
==============  ==========  =====================  ==========

The systematic error stays below the 0.01% estimate at every corner, with its
largest value at ``ff_hot``. Its cause there was not traced. The sigma of 9.99% lies inside the
estimated band of 9.2% to 10.7%.
