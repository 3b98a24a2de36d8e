The drawn ILFD core ran 5.1 to 5.4 % below its schematic. With every trim switch open, Magic's extraction gave 2.4455, 2.3307 and 2.5652 GHz at tt, ss and ff (`signoff run signoff/ilfd.toml`, fixed capacitors of 14.9 um), so ilfd_free_top failed at ss and the whole trim range there lay below the search's target count. In the ilfd bench at tt the trim search picked code 2 where the schematic picks 7. The extraction holds about 130 fF more across the tank than the schematic's 5 fF wire loads: 75.6 fF from outp to outn, about 38 fF from each side to the tail node and about 53 fF from each side to vss. Part of it is Magic counting met4 over met3 across every MIM, about 4 % of each capacitor.

The fixed capacitors are now 13.8 um (0.39 pF) instead of 14.9 um (0.45 pF), and the schematic no longer carries estimated wire loads, since the extraction holds the wiring. The benches simulate the folded extraction. On it the ilfd bench's trim search picks codes 7, 2 and 12 at tt, ss and ff, as the old schematic did, while the new schematic alone would pick 11, 7 and 15. `signoff run signoff/ilfd.toml` passes, with 2.5767, 2.4582 and 2.6995 GHz at code 0.

The first extracted runs of the ilfd bench showed a second fault. At ss the locking range was 4.63 to 4.96 GHz, which misses both row edges (4.62 and 4.98 GHz), against 4.55 to 5.01 GHz on the schematic. The pair's rows end in shorted dummy fingers with drain, source and gate on the tail node. Magic's ext2spice has no area for such a finger's source, so it gives that terminal the whole tail diffusion (112.54 um2 and 802 um of edge), which the other fingers on the net already carry. The folding script then summed drain and source into one net and wrote the total on both terminals. The tail node held 0.78 pF at 4.8 GHz instead of 0.52 pF, and the shunt branch resonated it at 3.50 GHz instead of 4.14 GHz at tt.

The folding script now drops the source area and perimeter of a finger whose drain and source are the same net. With that fix, the extracted locking range is 4.58 to 4.99 GHz at ss. Magic's flat netlist, which `signoff run signoff/ilfd.toml` simulates, still counts the tail diffusion twice. That raises the code-0 frequency by up to 0.5 % against the folded netlist, which gives 2.5704, 2.4579 and 2.6873 GHz at tt, ss and ff (`signoff sim signoff/ilfd.toml free --corner CORNER` with the folded netlist as the cell's extraction).

The runs are `signoff sim signoff/howvane.toml ilfd --corner CORNER --samples 0` at the three corners. The extracted runs use the configuration that gives ilfd_core its layout and folded extraction, and the schematic runs use the committed core without it. The tail node's resonance came from an AC run at the calibrated code, with 1 A into the tail node.
