Attempts on the trimmed threshold
=================================

The row threshold_trimmed wants at least 39 of 40 seeds at ss_cold within 5%
of 0.5 PE, the threshold taken where TOT first rises on a slow ramp of the
current into DIN at the searched code (trim bench). Every figure below is from
``signoff sim signoff/channel.toml trim --corner ss_cold --samples 40`` with
the discriminator and the DAC array extracted and the other blocks as
schematics. The seeds draw their mismatch per device, so a seed number does
not name the same draw on two netlists.

Starting point
--------------

CI run of a741af9: 10 of 40 (0.280 to 0.608 PE). calcmp decided the balance
at VTGT, and the driver's random offset (up to 41% of the threshold) was
outside the calibration (doc/failures/driver_offset_mismatch.rst).

Attempts
--------

=========== ============================================== ========= ================= ====== ======= ==========
Revision    Change                                         in window range, PE          mean   sigma   delay ss
=========== ============================================== ========= ================= ====== ======= ==========
05e8f16     search decides through the driver; calcmp on   39 of 40  0.487 to 0.530    0.506  0.0098  6.27 ns
            S2 through a full-size copy of the NOR; DAC
            reference at 29 units
9d8c5ce     driver's inverter live during calibration,     37 of 40  0.350 to 0.532    0.499  0.026   5.55 ns
            NAND at S4, calcmp on TRIP
477deb7     as 9d8c5ce, half-LSB source at IBCAL / 30.8    37 of 40  0.350 to 0.532    0.502  0.026   5.55 ns
ddc4de8     half-LSB source at 0.45 to 0.53 LSB, gm         39 of 40  0.311 to 0.516    0.497  0.031   5.64 ns
            boosters compensated, VREF 0.341 V
=========== ============================================== ========= ================= ====== ======= ==========

The row is met at ddc4de8, which sets VREF to 0.341 V (``signoff sim
signoff/channel.toml trim --corner ss_cold``, 40 seeds). At 477deb7 the
half-LSB source was in fact 1.2 to 1.4 LSB (doc/failures/calcmp_half_lsb_source.rst),
so the search kept one code too many for most balances and VREF 0.355 V only
centred that error. With the source at half an LSB and the gm boosters
compensated (7aa1b50), the same VREF gave 25 of 40 (0.508 to 0.534 PE apart from seed
21), and 0.341 V centres the 39 seeds from 0.489 to 0.516 PE. Seed 21 is the
seed whose driver trips near the rest clamp: balance 16, code 0 with ERR set,
0.311 PE.

The half-size copy of the NOR (d68b7df, 5.97 ns at ss_cold) was stopped after
24 seeds, when the driver of 9d8c5ce was found faster, and gave no figure.

Over 40 seeds the driver's offset against node A's crossing of VTGT spreads
with a sigma of 13 to 14% of the threshold current in both designs (-33 to
+16% and -52 to +19%). The calibration cancels it as long as the
driver trips where node A still falls steeply. In seed 28 of 9d8c5ce and
477deb7 the driver trips 95 mV above VTGT, near the rest clamp's level, the
balance falls to 18, the code saturates at 0 with ERR set and the threshold
is 0.350 PE. The other two misses are at 0.529 and 0.532 PE, half an LSB of
rounding on top of the DAC's own mismatch. On 05e8f16 the draw held no seed
so far out (least balance 25), so its 39 of 40 does not show a better
circuit but a luckier draw.

What is left
------------

The driver's random offset, about 25 mV sigma at node A from its L 0.15 um
pair and mirrors and the low gain of its second stage, must stay well below
the rest clamp's 0.12 to 0.14 V above VTGT. Either a driver of lower offset
(longer mirrors, a higher-gain second stage) or a rest clamp further from
VTGT would do, and both cost delay, which is itself still missed at ss_cold
(doc/attempts/delay.rst, attempts 5 and 6 for longer mirrors).
