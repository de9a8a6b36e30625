# BOBLET review table

Each finding of the design review (design_review.rst) is closed by a test or a run. This table
gives, for each, the test, the figure it gave, the run that made it and its status. Figures are
from the schematic unless a row says otherwise; no block is drawn yet. "CI" is the `signoff run`
of the last CI run (the README names it), "sim" is a `signoff sim` run of one bench while
designing.

REVIEW
