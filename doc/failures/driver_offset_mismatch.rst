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

Not fixed. The row stays on the pending list. Ways out are a calibration that
decides through the driver itself, or a driver of far lower offset together
with a steeper node A at the trip (a rest clamp further from VTGT), both of
which cost delay.
