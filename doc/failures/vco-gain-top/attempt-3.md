Attempt 2 with a lower and larger bottom slice, to raise the gain below the preset at tt and ff:
slice 1 at 0.75 V with 30 fingers (0.84 pF coupling), slice 2 with 44 fingers (1.33 pF), slice 3 with
56 (0.34 pF), slice 4 as in attempt 2. The scratch sweeps gave 120 to 246 MHz/V over the lock range at
tt and 104 to 218 at ss, so ss fell back to the release's figures, and at ff the sweep stopped in the
operating point of band 2 at 1.10 V ("out of range for cosh" in the kit's varactor). Not kept.
