# Review status

The design review of the plan found six faults, DR-1 to DR-6. The table gives, for each, the test or run that
must show it fixed and what that test shows now. The failing cases and their fixes are described in the design
review document, and open items stand in `signoff/pending`.

| fault | test or run | result now |
|---|---|---|
REVIEW_TABLE
