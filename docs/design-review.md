# gemboost: design-review findings and the tests that show their fixes

The plan's review findings (DR-1 to DR-12) and the cases of a second review of the plan (R2-1,
R2-2), each with the test or run that shows its fix and that test's last result. A result names
the run that made it and says whether it comes from the model, the schematic or an extracted
layout. "Not built yet" means the test does not exist yet; it stands in `signoff/pending`.

| # | Finding, in short | Test or run | Last result | Run |
|---|---|---|---|---|
DR_ROWS
