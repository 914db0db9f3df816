Driver offset left out of the calibration
=========================================

Once the trim bench took the threshold where TOT first rises (see
threshold_at_node_a.rst), eight seeds at ss_cold gave 0.311 to 0.552 PE, mean
0.482 PE and a sigma of 0.081 PE, with two of eight within 5% of 0.5 PE; all
40 seeds gave 0.280 to 0.607 PE, ten within 5%
(``signoff sim signoff/channel.toml trim --corner ss_cold --samples 8`` at
revision c788676, schematic front end, extracted disc and DAC array). The same seeds had met the row when the threshold was
taken at node A. In seed 2, TOT rose and stayed high with node A still 98 mV
above VTGT, close to its rest level.

Cause: the search balances node A against VTGT through calcmp, whose pair is
large, so the code cancels the mismatch of PM0:PM1, the sink and the DAC but
not the driver's. The driver's pair and mirrors are small for speed, and near
the trip node A moves only some 40 mV per uA because the rest clamp still
conducts there, so the driver's random offset becomes a large share of the
threshold current.

Fix: the search decides through the driver. S2 drives an inverter (TRIP)
that stays live while CAL is high, CAL holds TOT low one stage later, and
calcmp averages TRIP over 240 ns into CMP, keeping its half-LSB source on
node A (doc/failures/calcmp_trip_load.rst tells how TRIP came to be the tap).
The balance is then taken at the driver's own trip, so its offset cancels in
the threshold. The DAC reference moved from 28 to 29 units, because the
systematic 5 to 7% that the driver used to take off the threshold is no
longer there.

What remains is the range of that offset. In a few seeds the driver trips
80 to 95 mV above VTGT, close to the rest clamp's level, where the clamp
carries several microamperes. The balance then moves down by that current
(to 18 in seed 28 of ``signoff sim signoff/channel.toml trim --corner
ss_cold --samples 40`` at 9d8c5ce), and the code saturates at 0
with ERR set. The first run of the driver calibration (05e8f16, calcmp on S2
through a copy of the NOR) gave 39 of 40 seeds within 5% (0.487 to
0.530 PE, mean 0.506), and the run of the final driver is given in
doc/attempts/threshold_trimmed.rst.
