Generator gate pads too close on the NAND4 devices
==================================================

The NAND4 pull-ups and the series stack were drawn as one device each, four
fingers with separate gates (nf 4, conn_gates 0). With the generator's own gate
vias (viagate 100) the KLayout deck reported M1.b on every pair of neighbouring
gates and M2.d on every gate contact: the Metal1 pads around the vias are
0.43 um wide at the 0.51 um finger pitch, which leaves 0.08 um between them, and
each Metal2 landing is only 0.2 x 0.29 um. Without the generator's vias the
bare pads and the 0.3 um wide source and drain strips failed M1.d (0.09 um2)
instead.

The small devices are now drawn with viagate 0, viasrc 0, viadrn 0 and one gate
contact row (topc or botc 0, with set_y_to_guard 1.0 to keep the tie ring clear).
The layout script adds its own via1 on a 0.26 x 0.43 um Metal1 pad that grows
from each gate contact away from the channel, and extends the source and drain
strips the other way, to a via or to the tie ring. The gates of the NMOS row face
the gates of the PMOS row across the code lines, so each literal is one Metal2
line from an NMOS gate to the PMOS gate above it. The pass devices keep the
generator's gate vias, because their gates are joined (conn_gates 1) and one
Metal2 bar covers every landing.
