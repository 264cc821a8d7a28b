# GIRDER-VREF review table

One line per finding of the design review of the plan (findings F1 to F10, in "GIRDER-VREF design
review of the plan") and per case of the second review (cases R2.1 and R2.2), naming the bench,
row or test that answers it and its status in the CI signoff run on the schematic. Rows named
here are in signoff/girder_vref.limits.toml (locked) or signoff/parts/rows_review.toml (the
project's own). "Met" means met in the run that the last column names, at the corners and
temperatures that the row asks; what was not run is said.

REVIEW_TABLE
