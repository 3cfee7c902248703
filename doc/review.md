# Design review results, first cut

Each finding of the design review (`doc/design_review.rst`) with the test or run that covers it and its result in this cut. Every figure comes from a schematic simulation in `signoff run signoff/orrbq.toml` of this commit (configuration orrbq, the bench and corner named), unless the row says otherwise. No layout exists yet, so no figure comes from an extracted netlist.

| Finding | Test or run | Result in this cut |
|---|---|---|
REVIEW_ROWS
