# Review table

One line for each finding of "Deskew DLL: design review" (R1–R11) and each case of the second review of
the plan (S1–S3): the finding, the test or run that covers it, and its status. A figure names the run
that made it. "Not built yet" items are on `signoff/pending`.

## Design review (R1–R11)

| # | Finding | Covered by | Status |
|---|---|---|---|
R_ROWS

## Second review of the plan (S1–S3)

Cases found by reading the plan and the specification; each was run where a block exists.

| # | Case | Covered by | Status |
|---|---|---|---|
S_ROWS
