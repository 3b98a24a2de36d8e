The first pump reference OTA had PMOS loads 2 um wide. It held x 1.6 to 3.3 mV away from the divider tap at tt, depending on the device lengths tried, which is 0.18 to 0.37 % of Icp. The offset was systematic. The diode side of the load sat up to 0.27 V below the output, and the devices turned that drain voltage difference into a current error.

We lengthened the input pair to 2 um and made the loads 16 um wide at 1 um, which raises the gain and brings the diode voltage close to the output voltage. The forced voltage is now within 0.1 % of vdd/2 at all three corners.
