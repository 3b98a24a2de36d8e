With the logic fault planted (the band search keeping its trial bits), the logic bench stopped with a Python error in the frequency-jump case instead of counting failed checks, so the bench reported that it could not run.

The case computed its relock time from the first lock after the jump, and the faulty logic ended in cal_fail with no lock to find. Every other case had the same pattern wherever a time or a band was read from an event that a working design always produces.

Every figure that a case derives from an event is now computed only when the event happened, and its absence is a failed check. A planted fault now shows as a failure count (44 failed checks over the cases that run on the tt and ss sets).
