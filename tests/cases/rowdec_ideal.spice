* Test input for the row decoder's deck: an ideal decoder with latched address bits and an RC on each wordline

.subckt hoiram_rowdec a0 a1 a2 a3 in_iso lat_open lat_open_b wwl_en rwl_en iso_row
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vddp vss

* address latches, closed while lat_open is high
.model latch sw vt=0.6 vh=0.05 ron=100 roff=1e12
slatch0 a0 held0 lat_open vss latch
chold0 held0 vss 0.1p
slatch1 a1 held1 lat_open vss latch
chold1 held1 vss 0.1p
slatch2 a2 held2 lat_open vss latch
chold2 held2 vss 0.1p
slatch3 a3 held3 lat_open vss latch
chold3 held3 vss 0.1p

* wordlines, 1 kOhm and 1 pF beside the deck's load
bwwl0 wwl0_src vss v=v(vdd)*u(v(wwl_en)-0.6)*u(0.6-v(held0))*u(0.6-v(held1))*u(0.6-v(held2))*u(0.6-v(held3))
rwwl0 wwl0_src wwl0 1k
cwwl0 wwl0 vss 1p
brwl0 rwl0_src vss v=v(vdd)*u(v(rwl_en)-0.6)*u(0.6-v(held0))*u(0.6-v(held1))*u(0.6-v(held2))*u(0.6-v(held3))
rrwl0 rwl0_src rwl0 1k
crwl0 rwl0 vss 1p
bwwl1 wwl1_src vss v=v(vdd)*u(v(wwl_en)-0.6)*u(v(held0)-0.6)*u(0.6-v(held1))*u(0.6-v(held2))*u(0.6-v(held3))
rwwl1 wwl1_src wwl1 1k
cwwl1 wwl1 vss 1p
brwl1 rwl1_src vss v=v(vdd)*u(v(rwl_en)-0.6)*u(v(held0)-0.6)*u(0.6-v(held1))*u(0.6-v(held2))*u(0.6-v(held3))
rrwl1 rwl1_src rwl1 1k
crwl1 rwl1 vss 1p
bwwl2 wwl2_src vss v=v(vdd)*u(v(wwl_en)-0.6)*u(0.6-v(held0))*u(v(held1)-0.6)*u(0.6-v(held2))*u(0.6-v(held3))
rwwl2 wwl2_src wwl2 1k
cwwl2 wwl2 vss 1p
brwl2 rwl2_src vss v=v(vdd)*u(v(rwl_en)-0.6)*u(0.6-v(held0))*u(v(held1)-0.6)*u(0.6-v(held2))*u(0.6-v(held3))
rrwl2 rwl2_src rwl2 1k
crwl2 rwl2 vss 1p
bwwl3 wwl3_src vss v=v(vdd)*u(v(wwl_en)-0.6)*u(v(held0)-0.6)*u(v(held1)-0.6)*u(0.6-v(held2))*u(0.6-v(held3))
rwwl3 wwl3_src wwl3 1k
cwwl3 wwl3 vss 1p
brwl3 rwl3_src vss v=v(vdd)*u(v(rwl_en)-0.6)*u(v(held0)-0.6)*u(v(held1)-0.6)*u(0.6-v(held2))*u(0.6-v(held3))
rrwl3 rwl3_src rwl3 1k
crwl3 rwl3 vss 1p
bwwl4 wwl4_src vss v=v(vdd)*u(v(wwl_en)-0.6)*u(0.6-v(held0))*u(0.6-v(held1))*u(v(held2)-0.6)*u(0.6-v(held3))
rwwl4 wwl4_src wwl4 1k
cwwl4 wwl4 vss 1p
brwl4 rwl4_src vss v=v(vdd)*u(v(rwl_en)-0.6)*u(0.6-v(held0))*u(0.6-v(held1))*u(v(held2)-0.6)*u(0.6-v(held3))
rrwl4 rwl4_src rwl4 1k
crwl4 rwl4 vss 1p
bwwl5 wwl5_src vss v=v(vdd)*u(v(wwl_en)-0.6)*u(v(held0)-0.6)*u(0.6-v(held1))*u(v(held2)-0.6)*u(0.6-v(held3))
rwwl5 wwl5_src wwl5 1k
cwwl5 wwl5 vss 1p
brwl5 rwl5_src vss v=v(vdd)*u(v(rwl_en)-0.6)*u(v(held0)-0.6)*u(0.6-v(held1))*u(v(held2)-0.6)*u(0.6-v(held3))
rrwl5 rwl5_src rwl5 1k
crwl5 rwl5 vss 1p
bwwl6 wwl6_src vss v=v(vdd)*u(v(wwl_en)-0.6)*u(0.6-v(held0))*u(v(held1)-0.6)*u(v(held2)-0.6)*u(0.6-v(held3))
rwwl6 wwl6_src wwl6 1k
cwwl6 wwl6 vss 1p
brwl6 rwl6_src vss v=v(vdd)*u(v(rwl_en)-0.6)*u(0.6-v(held0))*u(v(held1)-0.6)*u(v(held2)-0.6)*u(0.6-v(held3))
rrwl6 rwl6_src rwl6 1k
crwl6 rwl6 vss 1p
bwwl7 wwl7_src vss v=v(vdd)*u(v(wwl_en)-0.6)*u(v(held0)-0.6)*u(v(held1)-0.6)*u(v(held2)-0.6)*u(0.6-v(held3))
rwwl7 wwl7_src wwl7 1k
cwwl7 wwl7 vss 1p
brwl7 rwl7_src vss v=v(vdd)*u(v(rwl_en)-0.6)*u(v(held0)-0.6)*u(v(held1)-0.6)*u(v(held2)-0.6)*u(0.6-v(held3))
rrwl7 rwl7_src rwl7 1k
crwl7 rwl7 vss 1p
bwwl8 wwl8_src vss v=v(vdd)*u(v(wwl_en)-0.6)*u(0.6-v(held0))*u(0.6-v(held1))*u(0.6-v(held2))*u(v(held3)-0.6)
rwwl8 wwl8_src wwl8 1k
cwwl8 wwl8 vss 1p
brwl8 rwl8_src vss v=v(vdd)*u(v(rwl_en)-0.6)*u(0.6-v(held0))*u(0.6-v(held1))*u(0.6-v(held2))*u(v(held3)-0.6)
rrwl8 rwl8_src rwl8 1k
crwl8 rwl8 vss 1p
bwwl9 wwl9_src vss v=v(vdd)*u(v(wwl_en)-0.6)*u(v(held0)-0.6)*u(0.6-v(held1))*u(0.6-v(held2))*u(v(held3)-0.6)
rwwl9 wwl9_src wwl9 1k
cwwl9 wwl9 vss 1p
brwl9 rwl9_src vss v=v(vdd)*u(v(rwl_en)-0.6)*u(v(held0)-0.6)*u(0.6-v(held1))*u(0.6-v(held2))*u(v(held3)-0.6)
rrwl9 rwl9_src rwl9 1k
crwl9 rwl9 vss 1p
bwwl10 wwl10_src vss v=v(vdd)*u(v(wwl_en)-0.6)*u(0.6-v(held0))*u(v(held1)-0.6)*u(0.6-v(held2))*u(v(held3)-0.6)
rwwl10 wwl10_src wwl10 1k
cwwl10 wwl10 vss 1p
brwl10 rwl10_src vss v=v(vdd)*u(v(rwl_en)-0.6)*u(0.6-v(held0))*u(v(held1)-0.6)*u(0.6-v(held2))*u(v(held3)-0.6)
rrwl10 rwl10_src rwl10 1k
crwl10 rwl10 vss 1p
bwwl11 wwl11_src vss v=v(vdd)*u(v(wwl_en)-0.6)*u(v(held0)-0.6)*u(v(held1)-0.6)*u(0.6-v(held2))*u(v(held3)-0.6)
rwwl11 wwl11_src wwl11 1k
cwwl11 wwl11 vss 1p
brwl11 rwl11_src vss v=v(vdd)*u(v(rwl_en)-0.6)*u(v(held0)-0.6)*u(v(held1)-0.6)*u(0.6-v(held2))*u(v(held3)-0.6)
rrwl11 rwl11_src rwl11 1k
crwl11 rwl11 vss 1p
bwwl12 wwl12_src vss v=v(vdd)*u(v(wwl_en)-0.6)*u(0.6-v(held0))*u(0.6-v(held1))*u(v(held2)-0.6)*u(v(held3)-0.6)
rwwl12 wwl12_src wwl12 1k
cwwl12 wwl12 vss 1p
brwl12 rwl12_src vss v=v(vdd)*u(v(rwl_en)-0.6)*u(0.6-v(held0))*u(0.6-v(held1))*u(v(held2)-0.6)*u(v(held3)-0.6)
rrwl12 rwl12_src rwl12 1k
crwl12 rwl12 vss 1p
bwwl13 wwl13_src vss v=v(vdd)*u(v(wwl_en)-0.6)*u(v(held0)-0.6)*u(0.6-v(held1))*u(v(held2)-0.6)*u(v(held3)-0.6)
rwwl13 wwl13_src wwl13 1k
cwwl13 wwl13 vss 1p
brwl13 rwl13_src vss v=v(vdd)*u(v(rwl_en)-0.6)*u(v(held0)-0.6)*u(0.6-v(held1))*u(v(held2)-0.6)*u(v(held3)-0.6)
rrwl13 rwl13_src rwl13 1k
crwl13 rwl13 vss 1p
bwwl14 wwl14_src vss v=v(vdd)*u(v(wwl_en)-0.6)*u(0.6-v(held0))*u(v(held1)-0.6)*u(v(held2)-0.6)*u(v(held3)-0.6)
rwwl14 wwl14_src wwl14 1k
cwwl14 wwl14 vss 1p
brwl14 rwl14_src vss v=v(vdd)*u(v(rwl_en)-0.6)*u(0.6-v(held0))*u(v(held1)-0.6)*u(v(held2)-0.6)*u(v(held3)-0.6)
rrwl14 rwl14_src rwl14 1k
crwl14 rwl14 vss 1p
bwwl15 wwl15_src vss v=v(vdd)*u(v(wwl_en)-0.6)*u(v(held0)-0.6)*u(v(held1)-0.6)*u(v(held2)-0.6)*u(v(held3)-0.6)
rwwl15 wwl15_src wwl15 1k
cwwl15 wwl15 vss 1p
brwl15 rwl15_src vss v=v(vdd)*u(v(rwl_en)-0.6)*u(v(held0)-0.6)*u(v(held1)-0.6)*u(v(held2)-0.6)*u(v(held3)-0.6)
rrwl15 rwl15_src rwl15 1k
crwl15 rwl15 vss 1p
.ends
