# CMFB output line drawn over the cm line

The first LVS of the CMFB cell found outn joined to cm, one averaging
resistor missing and the bypass capacitor's top plate on a net of its own.
The layout script had kept the two ends of the degeneration resistor in the
variables that also held the cell's east edge. The outn line was then drawn
from the second averaging resistor westward to the degeneration resistor,
over the cm line, which shorted the resistor and labelled cm as outn.
Magic's DRC could not see it, because both lines are legal metal2.

Fix: the ends of each resistor chain have names of their own. LVS then
matches.
