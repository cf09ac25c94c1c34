# Ladder switch dead zone at the slow corner

At ss_cold the transmission gates of the lower codes conducted poorly, because the taps sit near mid-supply where neither device of a gate has much overdrive with its body at a rail. VREF then settled too slowly after a code change.

The switches of the lower half now sit in a p-well isolated by deep n-well and tied to tap 0, and their pfets in an n-well tied to tap 15, with three or four gates in parallel. The first ladder bench also loaded VREF more heavily than 16 reference lines do and was corrected.
