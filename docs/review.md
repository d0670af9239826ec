# Review table

One row for each finding of the plan's design review (`../shared/design-review.md`, R1-R12): the
bench, run or test that shows the fix holds, and its figure. "Run" names the command that made a
figure; `signoff run` is the CI run of `make test` (its report: `build/signoff/nuthatch/report.json`
and `spec/table.md`). The second review's cases are in `doc/design_review.rst`.

| finding | fix in the design | covered by | figure (run) |
|---|---|---|---|
REVIEW_ROWS
