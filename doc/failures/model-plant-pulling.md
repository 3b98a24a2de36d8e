The logic bench found two places where the plant left the loop's behaviour. The plant held the VCO's frequency flat outside the span of its fit (0.6 to 1.1 V), so at ss, where one alignment kept band 2 with its lock point at 1.096 V, the loop wound vctrl to the rail and the time-out retried twice before lock at 19.2 us. The plant also let an unlocked ILFD free-run at exactly its trimmed frequency, so a band trial outside the locking range counted near the target and the search could head the wrong way.

The plant now carries the fit's line across the control window (0.40 to 1.30 V), which the vco bench shows every band tuning over, and holds it flat only beyond. An unlocked ILFD is pulled by Adler's relation: its mean output sits half the injection less the beat, measured from the centre of the locking range, so the count lies on the side of the injection as the ilfd bench's direction check finds on transistors.
