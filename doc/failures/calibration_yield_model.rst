Calibration yield on the model
==============================

Over 1000 seeds at ss_cold (yield bench of make records, revision f79ed9a),
966 trimmed thresholds lie within 5% of 0.5 PE with ERR low, short of 39 of
40 (97.5%).

Cause: 10 seeds have a balance below OFS 25, so the code saturates at 0 with
ERR high. In 24 more the threshold lies above 0.525 PE, because the mean
threshold is 0.504 PE and the search's rounding to the code below the balance
adds up to one LSB of the 26 that set it.

Fix: none yet. The row threshold_trimmed stays pending.
