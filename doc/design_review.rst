Design review
=============

The plan of the channel was reviewed before design work by reviewers who had
only the specification and the plan. They worked concrete cases by hand from
the kit's model files and reported twelve faults, each with its failing case.
The table keeps each fault in short form, the fix that went into the first
cut, and the run that now measures it. Every figure below comes from the
schematic (no block is drawn yet) and names the run that made it; "tt" means
1.8 V, 27 C, typical models.

REVIEW_TABLE
