The first drawing of the ILFD core had substrate taps only in the guard rings, which surround the trim bank's centre column about 19 um from the axis. Magic's full rules (LU.2) flagged 30 n-diffusion shapes of the trim switches and level inverters that lay more than 15 um from a p-tap (`signoff run signoff/ilfd.toml --only drc`).

A p-tap strip with li and met1 now runs across the centre column under every band but the one nearest the pair, which the ring serves, and joins the ring's met1 at both ends. The same command then found no violation in either deck.
