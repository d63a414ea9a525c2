# Section model read the sensor and the mirror with Mx's gds twice

The first cut of the section model, fed from the schematic's operating point at tt (FCODE 16, RCODE 8), put section 1's 90-degree frequency at 5.56 MHz against the transistors' 5.41 MHz, 2.9 % high, with the floating capacitor taken as the mean of what G and the output see of it. Taken separately (5.34 pF from G, 5.12 pF from the output, because M2 in saturation puts less of its gate charge on its source), the error rose to 3.3 %.

A nodal solve of the same printed values over G, the output and the diode node, with every coupling kept, came within 0.65 % of the transistors. Dropping one term at a time from it showed the missing piece: Mx's drain sits on the diode node, so the diode voltage i_x / g_dp feeds back into i_x through gds_x, and the diode node's own conductance already holds that gds_x. The model had counted gds_x into the diode's conductance, which set K_eff at 0.79, and had left the feedback out of the sensor.

Fix: g_dp is the diode node's conductance without Mx's gds_x (K_eff 0.85 at tt), and the sensor's conductance at G is gm_x + gmb_x + gds_x divided by 1 + gds_x / g_dp. With that, the model bench is within 0.42 to 0.45 % of the transistors at all five corners on the extracted section.

On revision 3 the model solves the diode node as a node of its own, with gds_x as the coupling from it to G, so the fold above is no longer made. A unit case in the model tests shows the two forms give the same transfer function.
