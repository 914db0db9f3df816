Single-pole node A misrounds the search
=======================================

The first version of the bench around the channel model gave the whole
decision delay of the channel, about 0.3 us, to the model's node A
(``tau_node_a`` = 0.3 us) and passed the model's CMP straight to the search.
With the unchanged search, 6 of 48 checks failed at tt: balances 0.51, 20.51,
31.49, 41.51 and 62.49 rounded the wrong way (at 20.51 with OFS 21 this shows
only as ERR).

Cause: the model's node A is linear, so after a code step CMP crosses at
tau ln(1 + e0/e1), where e0 is the imbalance before the step and e1 the one
after it. The search reads CMP 14 clocks (700 ns) after a trial, which a
0.3 us pole covers only for e0/e1 below about 9. The MSB trial of a balance
near 31.5 has a ratio of about 3200. The channel itself does not settle this
way: node A responds in tens of nanoseconds (the model bench's step at tt
gives 39 ns), and calcmp's filter (300 kohm, 0.8 pF) delays the driver's
rail-to-rail decision by a fixed 0.17 us or so.

Fix: the bench gives node A 40 ns and places calcmp's 300 kohm and 0.8 pF
between the model's CMP and the search, which keeps the total near 0.3 us
for ordinary steps. All 48 checks pass (doc/logic.rst), and the planted
``search_wait`` fault still fails 20 of them.
