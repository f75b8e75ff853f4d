# Characterisation: fdiv high time written as a fraction

**Symptom.** The loop model refused the first parameter file of the model bench at tt (schematic):
`div_high_periods must be a whole number of at least 1`. The characterisation had written 1.00399.

**Cause.** The high time is measured between the mid-supply crossings of fdiv, in periods of the divider's
input. The fall of fdiv comes a little later after its ck edge than the rise does, which adds 0.4 % of a period.
The divider itself holds fdiv high for exactly one input period.

**Fix.** `es_char assemble` checks that the measured high time lies within a quarter period of a whole number
and writes that whole number. The measured value is still printed (`div_high_periods`).

**Shown by.** `es_model bench` read the rewritten tt file and printed every row.
