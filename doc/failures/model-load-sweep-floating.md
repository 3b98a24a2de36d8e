The model and loop benches stopped at ff_n40C_1v89 in the clean-clone CI run: the AC sweep of the
VCO's own load on vctrl (load_vco.sp) failed with "out of range for cosh". That sweep unlinks the
pump's output from vctrl through 1 T, which left the output with no DC path, so the operating point
drove the pump's devices far outside their models at ff. tt and ss happened to converge.

The sweep now holds the pump's output at vctrl from a source of its own through 1 m and links it to
vctrl through 1 T, so the output keeps its bias and adds nothing to the measured admittance. With it
the model bench at ff read 1275.6 fF on vctrl, 1235.7 fF of it the VCO's, and gave fc 3.52 MHz and
57.8 deg (`signoff sim signoff/howvane.toml model --corner ff_n40C_1v89`, extracted ILFD core).
