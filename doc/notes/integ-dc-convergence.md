# rail_integ: operating point

The integ bench's operating point failed (gmin and source stepping both failed, and the transient
fallback returned a state that broke Kirchhoff's current law) in three situations.

The systematic offset was 56 mV, close to the 80 mV boost threshold, so a detector sat in its
high-gain region at DC while the boost current had no DC path; trimming the offset to about 1 mV
removed that case. The disabled copy of the block (all bias off) could not be solved at slow_cold;
the bench now starts with en high and switches the copy off inside the transient. A clamp whose
reference was the ibp pin raised by 2.4 to 6 MOhm of rhigh failed at slow_cold every time; the clamp
now compares vdd with the bias diode's gate through an asymmetric pair (XMKA in strong inversion
against XMKB in weak inversion), which trips at 0.89 V at tt, 0.94 V at slow_cold and 0.84 V at
fast_hot. The bench sets gmin to 1e-15, which the nA-level nodes need.
