# SKY130 design rules
#
# One table per rule, keyed by the KLayout rule name. value is in um (unit "um") or um^2
# (unit "um2"). klayout quotes $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
# (release 2024.2.11_01.09): output name, line, check. magic quotes the drc section (or the gdsii output style) of
# $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech ('scalefactor 10': lengths in nm, areas in
# nm^2, so 210 is 0.21 um and 56100 is 0.0561 um^2): keyword, value, message tag, line.

# ---------------------------------------------------------------- diff / tap

[rules."difftap.1"]
value = 0.15
unit = "um"
what = "diff and tap width"
klayout = "difftap.1 (line 315) across areaid:ce and difftap.1_a (line 316): diff.outside(areaid_ce).width(0.15); tap: difftap.1_b, difftap.1_c (lines 323-324)"
magic = "width *ndiff,...,*pdiff,...,*psd,... 150 (diff/tap.1), line 4105"

[rules."difftap.2"]
value = 0.36
unit = "um"
what = "standard-cell transistor width"
klayout = "not in the KLayout deck (its difftap.2, line 317, is diff width inside areaid:ce, 0.14)"
magic = "edge4way *poly allfetsspecial 360 allfets 0 0 \"Transistor in standard cell width\" (diff/tap.2), line 4645; allfetsspecial = scnfet,scpfet,scpfethvt (line 352)"

[rules."difftap.3"]
value = 0.27
unit = "um"
what = "diff and tap spacing"
klayout = "difftap.3 (line 327): difftap.space(0.27, euclidian)"
magic = "spacing alldifflv,... alldifflv,... 270 touching_ok (diff/tap.3), line 4116"

[rules."difftap.8"]
value = 0.18
unit = "um"
what = "nwell enclosure of pdiff"
klayout = "not in the KLayout deck"
magic = "surround *pdiff,*pdiode,pfet,scpfet,ppu allnwell 180 absence_illegal (diff/tap.8), line 4141"

[rules."difftap.9"]
value = 0.34
unit = "um"
what = "ndiff spacing to nwell"
klayout = "not in the KLayout deck"
magic = "spacing *ndiff,*ndiode,nfet allnwell 340 touching_illegal (diff/tap.9), line 4129"

[rules."difftap.10"]
value = 0.18
unit = "um"
what = "nwell enclosure of ntap"
klayout = "not in the KLayout deck"
magic = "surround *nsd allnwell 180 absence_illegal (diff/tap.10), line 4137"

[rules."difftap.11"]
value = 0.13
unit = "um"
what = "ptap spacing to nwell"
klayout = "not in the KLayout deck"
magic = "spacing *psd allnwell 130 touching_illegal (diff/tap.11), line 4133"

# ---------------------------------------------------------------- poly

[rules."poly.1a"]
value = 0.15
unit = "um"
what = "poly width"
klayout = "poly.1a (line 344): poly.width(0.15, euclidian)"
magic = "width allpoly,polyfill 150 (poly.1a), line 4216"

[rules."poly.2"]
value = 0.21
unit = "um"
what = "poly spacing"
klayout = "poly.2 (line 345): poly.not(areaid_ce).space(0.21, euclidian)"
magic = "spacing allpoly,polyfill allpoly,polyfill 210 touching_ok (poly.2), line 4217"

[rules."poly.4"]
value = 0.075
unit = "um"
what = "poly spacing to diff"
klayout = "not in the KLayout deck"
magic = "spacing allpolynonfet,polyfill *ndiff,...,*pdiff,... 75 corner_ok allfets (poly.4), line 4219"

[rules."poly.7"]
value = 0.25
unit = "um"
what = "diff extension past gate"
klayout = "not in the KLayout deck"
magic = "overhang *ndiff,rndiff nfet,scnfet,... 250 (poly.7), line 4225; overhang *pdiff,rpdiff pfet,scpfet,ppu 250, line 4228"

[rules."poly.8"]
value = 0.13
unit = "um"
what = "poly end cap past diff"
klayout = "not in the KLayout deck"
magic = "overhang *poly allfetsstd,allfetsspecial 130 (poly.8), line 4230"

# ---------------------------------------------------------------- licon

[rules."licon.1"]
value = 0.17
unit = "um"
what = "licon width"
klayout = "not under this name (its licon.1, line 449, checks licon is a rectangle); the 0.17 width is licon.3 (line 451): licon.width(0.17, euclidian)"
magic = "width ndc/li 170 (licon.1), line 4314; 170 also for nsc, pdc, psc, ndic, pdic and pc (lines 4315-4320)"

[rules."licon.2"]
value = 0.17
unit = "um"
what = "licon spacing"
klayout = "licon.2 (line 450): licon_peri.space(0.17, euclidian)"
magic = "spacing allndiffcont allndiffcont 170 touching_ok (licon.2), line 4335; spacing pc pc 170, line 4339"

[rules."licon.5a"]
value = 0.04
unit = "um"
what = "diff enclosure of licon"
klayout = "not in the KLayout deck"
magic = "surround ndc/a *ndiff,nfet,scnfet,... 40 absence_illegal (licon.5a), line 4361; pdc/a line 4363"

[rules."licon.5c"]
value = 0.06
unit = "um"
what = "diff enclosure of licon, one direction"
klayout = "not in the KLayout deck"
magic = "surround ndc/a *ndiff,nfet,scnfet,... 60 directional (licon.5c), line 4376; pdc/a line 4378"

[rules."licon.7"]
value = 0.12
unit = "um"
what = "tap enclosure of licon, one direction"
klayout = "not in the KLayout deck"
magic = "surround nsc/a *nsd,pdiff,corenvar 120 directional (licon.7), line 4386; psc/a line 4388"

[rules."licon.8"]
value = 0.05
unit = "um"
what = "poly enclosure of licon"
klayout = "not in the KLayout deck"
magic = "surround pc/a *poly,mrp1,xhrpoly,uhrpoly 50 absence_illegal (licon.8), line 4419"

[rules."licon.8a"]
value = 0.08
unit = "um"
what = "poly enclosure of licon, one direction"
klayout = "not in the KLayout deck"
magic = "surround pc/a *poly,mrp1,xhrpoly,uhrpoly 80 directional (licon.8a), line 4421"

[rules."licon.9"]
value = 0.11
unit = "um"
what = "poly licon spacing to psdm"
klayout = "not in the KLayout deck"
magic = "not in the drc section on its own; with psdm.5a it is spacing pc allpdifflv,allpdiffmv 235 touching_illegal (licon.9 + psdm.5a), line 4343"

[rules."licon.11"]
value = 0.05
unit = "um"
what = "diff licon to standard-cell gate"
klayout = "not in the KLayout deck"
magic = "spacing ndc,pdc scnfet,scpfet,scpfethvt 50 touching_illegal (licon.11), line 4348"

[rules."licon.14"]
value = 0.19
unit = "um"
what = "poly licon spacing to diff"
klayout = "not in the KLayout deck"
magic = "spacing pc alldiff 190 touching_illegal (licon.14), line 4341"

# ---------------------------------------------------------------- li1

[rules."li.1"]
value = 0.17
unit = "um"
what = "li1 width"
klayout = "li.1 (line 503): li_outside_or_touching_areaidce.width(0.17, euclidian)"
magic = "width *li 170 (li.1), line 4432"

[rules."li.3"]
value = 0.17
unit = "um"
what = "li1 spacing"
klayout = "li.3 (line 504): li_outside_or_touching_areaidce.space(0.17, euclidian)"
magic = "spacing *locali,rli *locali,rli,*obsli 170 touching_ok (li.3), line 4435"

[rules."li.5"]
value = 0.08
unit = "um"
what = "li1 enclosure of licon, two adjacent edges"
klayout = "li.5 (line 509): li.enclosing(licon_peri, 0.08, projection) at line 506"
magic = "surround pc/li *li,coreli 80 directional (li.5), line 4447; diffusion contacts line 4450"

[rules."li.6"]
value = 0.0561
unit = "um2"
what = "li1 minimum area"
klayout = "li.6 (line 511): linotace.with_area(nil, 0.0561)"
magic = "area allli,*obsli,coreli 56100 170 (li.6), line 4454"

# ---------------------------------------------------------------- mcon

[rules."ct.1"]
value = 0.17
unit = "um"
what = "mcon width"
klayout = "ct.1_a (line 529): rectMCON_peri.drc(width < 0.17); ct.1_b (line 530) length > 0.17"
magic = "width mcon/m1 170 (mcon.1), line 4464"

[rules."ct.2"]
value = 0.19
unit = "um"
what = "mcon spacing"
klayout = "ct.2 (line 531): mcon.space(0.19, euclidian)"
magic = "spacing mcon/m1 mcon/m1,obsmcon/m1 190 touching_ok (mcon.2), line 4465"

[rules."ct.4"]
value = 0.0
unit = "um"
what = "li1 enclosure of mcon"
klayout = "ct.4 (line 537): mconnotace.not(li), mcon must be covered by li"
magic = "no ct.4 rule; mcon is a contact type on li and met1 (exact_overlap mcon/li, line 4467)"

# ---------------------------------------------------------------- met1

[rules."m1.1"]
value = 0.14
unit = "um"
what = "met1 width"
klayout = "m1.1 (line 542): m1.width(0.14, euclidian)"
magic = "width *m1,rm1 140 (met1.1), line 4473"

[rules."m1.2"]
value = 0.14
unit = "um"
what = "met1 spacing"
klayout = "m1.2 (line 547): non_huge_m1.space(0.14, euclidian)"
magic = "spacing allm1,m1fill allm1,*obsm1,m1fill 140 touching_ok (met1.2), line 4474"

[rules."m1.4"]
value = 0.03
unit = "um"
what = "met1 enclosure of mcon"
klayout = "791_m1.4 (line 555): enclosing(mconnotace, 0.03, euclidian); m1.4 (line 556): mcon not in m1"
magic = "surround mcon/m1 *met1 30 absence_illegal (met1.4), line 4477"

[rules."m1.5"]
value = 0.06
unit = "um"
what = "met1 enclosure of mcon, two adjacent edges"
klayout = "m1.5 (line 575): m1.enclosing(mconnotace, 0.06, projection) at line 572"
magic = "surround mcon/m1 *met1 60 directional (met1.5), line 4479"

[rules."m1.6"]
value = 0.083
unit = "um2"
what = "met1 minimum area"
klayout = "m1.6 (line 563): m1.with_area(0..0.083)"
magic = "area allm1,*obsm1 83000 140 (met1.6), line 4475"

# ---------------------------------------------------------------- via1

[rules."via.1a"]
value = 0.15
unit = "um"
what = "via1 width"
klayout = "via.1a_a (line 592): via_not_mt.width(0.15, euclidian); via.1a_b (line 594) length > 0.15"
magic = "no via.1a rule as such: Magic draws via1 as the contact v1 whose met1 square is via.1a + 2 via.4a, width v1/m1 260 (via.1a + 2 * via.4a), line 4502"

[rules."via.4a"]
value = 0.1
unit = "um"
what = "met1 enclosure of via1"
klayout = "via.4a (line 604): m1.edges.enclosing(rectVIA.drc(width == 0.15), 0.055, euclidian)"
magic = "no via.4a rule as such: it is the margin of the v1 contact's 0.26 um met1 square round a 0.15 um cut, width v1/m1 260 (via.1a + 2 * via.4a), line 4502"

[rules."via.5a"]
value = 0.085
unit = "um"
what = "met1 enclosure of via1, two adjacent edges"
klayout = "via.5a (line 610): m1.edges.enclosing(rectVIA.drc(width == 0.15), 0.085, projection) at line 607"
magic = "no via.5a rule as such: the contact square's via.4a plus surround v1/m1 *m1,rm1 30 directional (via.5a - via.4a), line 4504"

# ---------------------------------------------------------------- nwell

[rules."nwell.1"]
value = 0.84
unit = "um"
what = "nwell width"
klayout = "nwell.1 (line 271): nwell.width(0.84, euclidian)"
magic = "width allnwell 840 (nwell.1), line 4084"

[rules."nwell.2a"]
value = 1.27
unit = "um"
what = "nwell spacing"
klayout = "nwell.2a (line 272): nwell.space(1.27, euclidian)"
magic = "spacing allnwell allnwell 1270 touching_ok (nwell.2a), line 4085"

# ---------------------------------------------------------------- implants

[rules."nsdm.1"]
value = 0.38
unit = "um"
what = "nsdm spacing"
klayout = "nsdm.1 (lines 379 and 391): nsdm.not(areaid_ce).space(0.38, euclidian)"
magic = "not in the drc section; the gdsii style closes nsdm gaps under 0.37 um (grow 185, shrink 185), lines 860-861"

[rules."nsdm.2"]
value = 0.38
unit = "um"
what = "nsdm width"
klayout = "nsdm.2 (lines 380 and 392): nsdm.outside(areaid_ce).width(0.38, euclidian)"
magic = "not in the drc section"

[rules."psdm.1"]
value = 0.38
unit = "um"
what = "psdm spacing"
klayout = "psdm.1 (lines 409 and 422): psdm.not(areaid_ce).space(0.38, euclidian)"
magic = "not in the drc section; the gdsii style closes psdm gaps under 0.37 um (grow 185, shrink 185), lines 849-850"

[rules."psdm.2"]
value = 0.38
unit = "um"
what = "psdm width"
klayout = "psdm.2 (lines 410 and 423): psdm.outside(areaid_ce).width(0.38, euclidian)"
magic = "not in the drc section"

[rules."psdm.5a"]
value = 0.125
unit = "um"
what = "psdm enclosure of pdiff"
klayout = "not in the KLayout deck"
magic = "not in the drc section on its own; with licon.9 it is spacing pc allpdifflv,allpdiffmv 235 touching_illegal (licon.9 + psdm.5a), line 4343"

[rules."nsd.5b"]
value = 0.125
unit = "um"
what = "nsdm enclosure of ntap"
klayout = "not in the KLayout deck"
magic = "cifoutput style gdsii: templayer baseNSDM, bloat-or allnactivetap * 125, line 841; edge4way (*nsd)/a ... 125 (nsd.5b), line 4167"

[rules."psd.5b"]
value = 0.125
unit = "um"
what = "psdm enclosure of ptap"
klayout = "not in the KLayout deck"
magic = "cifoutput style gdsii: templayer basePSDM, bloat-or allpactivetap * 125, line 836; edge4way (*psd)/a ... 125 (psd.5b), line 4163"

# ---------------------------------------------------------------- tap area

[rules."nsd.10b"]
value = 0.07011
unit = "um2"
what = "ntap minimum area"
klayout = "not in the KLayout deck"
magic = "area *nsd,*mvnsd 70110 150 (nsd.10b), line 4194"

[rules."psd.10b"]
value = 0.07011
unit = "um2"
what = "ptap minimum area"
klayout = "not in the KLayout deck"
magic = "area *psd,*mvpsd 70110 150 (psd.10b), line 4195"

# ---------------------------------------------------------------- grid

[rules."x.1b"]
value = 0.005
unit = "um"
what = "manufacturing grid"
klayout = "<layer>_OFFGRID outputs tagged x.1b (lines 820-896), e.g. diff.ongrid(0.005) at line 836; run only with offgrid=true"
magic = "not in the drc section; cifoutput style gdsii 'gridlimit 5' (nm), line 699"
