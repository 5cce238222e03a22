First ladder layout against DRC and LVS
=======================================

The first ladder layout failed both checks of ``signoff run signoff/ladder.toml --only drc,lvs``.

DRC reported 26 EXTB.b and 26 Sal.b errors between neighbouring rppd units. The kit's PCell draws
EXTBlock and SalBlock 0.2 um beyond the 0.5 um poly, so at a 1.2 um pitch the blocks were 0.3 um
apart, under the 0.31 um and 0.42 um spacings. The unit pitch is now 1.4 um, which leaves 0.5 um.

DRC also reported 32 NBL.a errors at the n taps of the PMOS wells. The kit's ntap1 carries a
1.48 um square of nBuLay, and the deck grows its own buried layer from every NWell wider than 3 um
(1 um inside its edge). The union of the two had notches under 1 um. The well taps are now the
ntap1 cell without its nBuLay, inside a drawn NWell that covers each PMOS group.

LVS refused the two end dummy units, which were tied to small p taps beside their heads and so
reached vssa only through the substrate. They now have a Metal2 track of their own that joins the
vssa strap at the left edge. Both check groups then passed (0 DRC errors, 107 devices and 13 ports
matched).
