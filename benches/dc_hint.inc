* ------------------------------------------------------------------
* dc_hint.inc  the wake one-shot's delay node defined for DC solutions
* ------------------------------------------------------------------
* Included by the decks that solve DC points around the stage as xdut
* (OTA gain, stability, model loops, noise), with avdd their supply.
*
* The wake one-shot in bias_gen holds its delay node at avdd only through
* MPD, a current source on bp1. A DC solution from scratch passes through
* iterates where bp1 turns MPD off, the node falls, the boost turns on,
* and gmin stepping fails or falls through to source stepping, which can
* drive a varactor's charge out of range. In the DC state with en high
* the node sits at avdd and carries no current, so a 1 kOhm tie to avdd
* leaves every solution as it is and defines the node on the way there
* (model loop deck, gain 2, slow: 78 s with gmin stepping failing 8
* times and one such error, 12.6 s with none, the same figures to every
* printed digit).
rdlyhint xdut.xbias.dly avdd 1k
