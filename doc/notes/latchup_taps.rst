Tap rings alone left the arrays out of latch-up reach
=====================================================

The input quad and the recycling mirrors were first drawn with one tap ring around each array.
Magic's full rules then reported p-diffusion more than 15 um from an n-tap in the middle of the
quad rows (LU.3, 20 errors) and n-diffusion more than 15 um from a p-tap in the middle of the
mirror array (LU.2, 18 errors), because the quad units are 25 um wide and the mirror units
20 um long.

The quad now has an n-tap strip on li across the gate channel between its rows, joined to the
ring, and the mirror array has a p-tap strip down each of its three column gaps. Both cells then
passed DRC with no violation.
