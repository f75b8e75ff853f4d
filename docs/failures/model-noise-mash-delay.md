# Noise view: the modulator's quantisation read the spread's own delay as jitter

**Symptom.** With 0.5 % spread the modulator's share through the loop read 11.2 to 11.3 ps at every ratio tried
(20, 20.37, 20.5, 19.95), while with spread off it agreed with the textbook form of a MASH 1-1-1 within 0.1 %
(3.08 ps at 20.37). The excess sat in the bins of the triangle's 30.5 kHz and its harmonics.

**Cause.** The view compared each chosen modulus with the ratio of the same cycle. The fraction reaches the
modulator's output two cycles later, so the running sum carried twice the triangle's offset, a deterministic
delay of the spread and no error.

**Fix.** The modulus is compared with the ratio of two cycles before. The integer part, which the logic adds
without that delay, still makes its real error where it changes at the triangle's zero.

**Shown by.** At N = 20 with 0.5 % spread the share read 3.53 ps (3.20 ps for white uniform error), and the
spread-off cases stayed within 0.1 % of the textbook form.
