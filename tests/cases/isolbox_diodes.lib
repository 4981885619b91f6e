* isolbox junction models with round numbers, laid out as the kit's diodes.lib
.subckt dpwdnw isosub NWell
.params
+l=3u
+w=3u
dincaparea isosub NWell dincaparea_mod area=1 pj=1
.model dinner_mod d tnom=27 level=1 tlevc=0 tlev=2
+is=1.5e-19
+rs=5e5
.model dincaparea_mod d tnom=27 level=1 tlevc=0 tlev=2
+is=1e-25
+cj=1e-15
*+cj=9e-15
+cjsw=0.5e-15
+mj=0.5
+mjsw=0.25
+vj=1.0
+php=0.5
.ends dpwdnw

.subckt ddnwpsub NWell bn
doutcapcorner bn NWell doutcapcorner_mod area=1.0e-10 pj=mf*14.4
.model doutcapcorner_mod d tnom=27 level=1 tlevc=0 tlev=2
+jsw=1e-25
+cjsw='(2-784.332*xds)*1e-18'
+mjsw='0.5+16.37804*xds-16.45657*(xds**0.9972906)'
+php='0.25+((0.51-0.25)/(1+((xds/1.059131)**7.087824)))'
.model doutcaparea_mod d tnom=27 level=1 tlevc=0 tlev=2
+is=1e-25
+cj=0.1e-15
+mj=0.5
+vj=0.5
+cjsw='(1000-320.939*xds)*1e-18'
+mjsw='0.5-0.1665323*sqrt(xds)'
+php='0.5-0.6615502*sqrt(xds)'
.ends ddnwpsub
