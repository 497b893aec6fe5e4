* CDS-gain stage: bank, OTA, CMFB, switches and their drivers
* (the block that is later drawn as cds_core)

.subckt cds_stage in vcm refp refn rd ph1e ph1 ph2 gain0 gain1 gain2 gain3 outp outn
+ nbias pbias ncas pcas vcmfb vdd vss

* PHASE DRIVERS
xdrd   rd    rd_en   rd_enb   vdd vss phase_driver
xdph1e ph1e  ph1e_en ph1e_enb vdd vss phase_driver
xdph1  ph1   ph1_en  ph1_enb  vdd vss phase_driver
xdph2  ph2   ph2_en  ph2_enb  vdd vss phase_driver
xdg0   gain0 g0_en   g0_enb   vdd vss phase_driver
xdg1   gain1 g1_en   g1_enb   vdd vss phase_driver
xdg2   gain2 g2_en   g2_enb   vdd vss phase_driver
xdg3   gain3 g3_en   g3_enb   vdd vss phase_driver

* BANK LINES
* The minus line gets its own rd switch to vcm, so the charge that rd
* releases when it opens lands on both summing nodes alike.
xsrdp in  linep rd_en rd_enb vdd vss tgate
xsrdm vcm linem rd_en rd_enb vdd vss tgate

* GAIN GROUPS
* Each group sits on the plus line when selected and on vcm otherwise.
xsg0 linep bg0 g0_en  g0_enb vdd vss tgate
xsv0 vcm   bg0 g0_enb g0_en  vdd vss tgate
xsg1 linep bg1 g1_en  g1_enb vdd vss tgate
xsv1 vcm   bg1 g1_enb g1_en  vdd vss tgate
xsg2 linep bg2 g2_en  g2_enb vdd vss tgate
xsv2 vcm   bg2 g2_enb g2_en  vdd vss tgate
xsg3 linep bg3 g3_en  g3_enb vdd vss tgate
xsv3 vcm   bg3 g3_enb g3_en  vdd vss tgate

xbank bg0 bg1 bg2 bg3 inn cfp linem inp cfn vss cds_bank

* OFFSET STORAGE AND REFERENCE PLATES
xsep inn outp ph1e_en ph1e_enb vdd vss tgate
xsen inp outn ph1e_en ph1e_enb vdd vss tgate
xsrp cfp refp ph1_en  ph1_enb  vdd vss tgate
xsrn cfn refn ph1_en  ph1_enb  vdd vss tgate

* FEEDBACK
xsfp cfp outp ph2_en ph2_enb vdd vss tgate
xsfn cfn outn ph2_en ph2_enb vdd vss tgate

* AMPLIFIER
xota  inp inn outp outn cmfb nbias pbias ncas pcas vdd vss cds_ota
xcmfb outp outn vcm vcmfb cmfb ph1_en ph1_enb ph2_en ph2_enb vdd vss cds_cmfb

* ESTIMATED WIRE LOADS
cwlp linep vss 12f
cwop outp  vss 15f
cwon outn  vss 15f

.ends cds_stage
