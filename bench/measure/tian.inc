* ============================================================================
* tian.inc -- loop gain from voltage and current injection
* ============================================================================
* Needs tian_tv (minus the driver-side over the gate-side voltage, voltage
* injection) and tian_ti (probe current over the current into the gate side,
* current injection) in the current AC plot. Leaves loop_gain.

unlet loop_gain
let loop_gain = (tian_tv*tian_ti - 1)/(tian_tv + tian_ti + 2)
