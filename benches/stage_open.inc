* ------------------------------------------------------------------
* stage_open.inc  the stage with its loops opened for AC benches
* ------------------------------------------------------------------
* The five cells wired as pga, with the nets that AC benches break or
* hold brought out: the OTA inputs apart from the summing nodes, the
* OTA's vctl apart from the CMFB's, and the OTA's kick plates apart
* from their drivers. A bench that ties each pair together has pga.
.subckt stage_open avdd avss inp inn outp outn vcm iref p1 p1d p2 p2d en byp hold clk_en gs1 gs0
+ sump sumn ota_inp ota_inn vctl ota_vctl vcmi vsum bp1 bp2 bn1 tailg sinkg
+ kt1a kt1b kt2a kt2b kt4a kt4b kt8a kt8b ks1a ks1b ks2a ks2b ks4a ks4b ks8a ks8b
+ okt1a okt1b okt2a okt2b okt4a okt4b okt8a okt8b oks1a oks1b oks2a oks2b oks4a oks4b oks8a oks8b

XBIAS avdd avss iref en byp bp1 bp2 bn1 tailg sinkg vcm vcmi vsum bias_gen
XOTA avdd avss ota_inp ota_inn outp outn bp1 ota_vctl bp2 bn1 tailg sinkg
+ okt1a okt1b okt2a okt2b okt4a okt4b okt8a okt8b oks1a oks1b oks2a oks2b oks4a oks4b oks8a oks8b cx ota_core
XCMFB avdd avss outp outn vcmi bp1 vctl p1o p1bo p2o p2bo hold cmfb
XSW avdd avss p1 p1d p2 p2d clk_en hold byp gs1 gs0 inp inn sump sumn outp outn vcmi vsum
+ bota_p botb_p botc_p botd_p bota_n botb_n botc_n botd_n
+ kt1a kt1b kt2a kt2b kt4a kt4b kt8a kt8b ks1a ks1b ks2a ks2b ks4a ks4b ks8a ks8b
+ p1o p1bo p2o p2bo cx switches
XCAP avss sump sumn bota_p botb_p botc_p botd_p bota_n botb_n botc_n botd_n cap_array
.ends
