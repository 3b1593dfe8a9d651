.subckt channel_long inp inn outp outn rdc=0.25 rskin=14 lskin=1.9n
rdcp0 inp p0a {rdc}
rskinp0 p0a p0b {rskin}
lskinp0 p0a p0b {lskin}
llinep0 p0b p0 2.2n
clinep0 p0 0 1.25p
rdcp1 p0 p1a {rdc}
rskinp1 p1a p1b {rskin}
lskinp1 p1a p1b {lskin}
llinep1 p1b p1 2.2n
clinep1 p1 0 1.25p
rdcp2 p1 p2a {rdc}
rskinp2 p2a p2b {rskin}
lskinp2 p2a p2b {lskin}
llinep2 p2b p2 2.2n
clinep2 p2 0 1.25p
rdcp3 p2 p3a {rdc}
rskinp3 p3a p3b {rskin}
lskinp3 p3a p3b {lskin}
llinep3 p3b p3 2.2n
clinep3 p3 0 1.25p
rdcp4 p3 p4a {rdc}
rskinp4 p4a p4b {rskin}
lskinp4 p4a p4b {lskin}
llinep4 p4b p4 2.2n
clinep4 p4 0 1.25p
rdcp5 p4 p5a {rdc}
rskinp5 p5a p5b {rskin}
lskinp5 p5a p5b {lskin}
llinep5 p5b p5 2.2n
clinep5 p5 0 1.25p
rdcp6 p5 p6a {rdc}
rskinp6 p6a p6b {rskin}
lskinp6 p6a p6b {lskin}
llinep6 p6b p6 2.2n
clinep6 p6 0 1.25p
rdcp7 p6 p7a {rdc}
rskinp7 p7a p7b {rskin}
lskinp7 p7a p7b {lskin}
llinep7 p7b p7 2.2n
clinep7 p7 0 1.25p
rdcp8 p7 p8a {rdc}
rskinp8 p8a p8b {rskin}
lskinp8 p8a p8b {lskin}
llinep8 p8b p8 2.2n
clinep8 p8 0 1.25p
rdcp9 p8 p9a {rdc}
rskinp9 p9a p9b {rskin}
lskinp9 p9a p9b {lskin}
llinep9 p9b p9 2.2n
clinep9 p9 0 1.25p
rdcp10 p9 p10a {rdc}
rskinp10 p10a p10b {rskin}
lskinp10 p10a p10b {lskin}
llinep10 p10b p10 2.2n
clinep10 p10 0 1.25p
rdcp11 p10 p11a {rdc}
rskinp11 p11a p11b {rskin}
lskinp11 p11a p11b {lskin}
llinep11 p11b p11 2.2n
clinep11 p11 0 1.25p
rdcp12 p11 p12a {rdc}
rskinp12 p12a p12b {rskin}
lskinp12 p12a p12b {lskin}
llinep12 p12b p12 2.2n
clinep12 p12 0 1.25p
rdcp13 p12 p13a {rdc}
rskinp13 p13a p13b {rskin}
lskinp13 p13a p13b {lskin}
llinep13 p13b p13 2.2n
clinep13 p13 0 1.25p
rdcp14 p13 p14a {rdc}
rskinp14 p14a p14b {rskin}
lskinp14 p14a p14b {lskin}
llinep14 p14b p14 2.2n
clinep14 p14 0 1.25p
rdcp15 p14 p15a {rdc}
rskinp15 p15a p15b {rskin}
lskinp15 p15a p15b {lskin}
llinep15 p15b outp 2.2n
clinep15 outp 0 1.25p
rdcn0 inn n0a {rdc}
rskinn0 n0a n0b {rskin}
lskinn0 n0a n0b {lskin}
llinen0 n0b n0 2.2n
clinen0 n0 0 1.25p
rdcn1 n0 n1a {rdc}
rskinn1 n1a n1b {rskin}
lskinn1 n1a n1b {lskin}
llinen1 n1b n1 2.2n
clinen1 n1 0 1.25p
rdcn2 n1 n2a {rdc}
rskinn2 n2a n2b {rskin}
lskinn2 n2a n2b {lskin}
llinen2 n2b n2 2.2n
clinen2 n2 0 1.25p
rdcn3 n2 n3a {rdc}
rskinn3 n3a n3b {rskin}
lskinn3 n3a n3b {lskin}
llinen3 n3b n3 2.2n
clinen3 n3 0 1.25p
rdcn4 n3 n4a {rdc}
rskinn4 n4a n4b {rskin}
lskinn4 n4a n4b {lskin}
llinen4 n4b n4 2.2n
clinen4 n4 0 1.25p
rdcn5 n4 n5a {rdc}
rskinn5 n5a n5b {rskin}
lskinn5 n5a n5b {lskin}
llinen5 n5b n5 2.2n
clinen5 n5 0 1.25p
rdcn6 n5 n6a {rdc}
rskinn6 n6a n6b {rskin}
lskinn6 n6a n6b {lskin}
llinen6 n6b n6 2.2n
clinen6 n6 0 1.25p
rdcn7 n6 n7a {rdc}
rskinn7 n7a n7b {rskin}
lskinn7 n7a n7b {lskin}
llinen7 n7b n7 2.2n
clinen7 n7 0 1.25p
rdcn8 n7 n8a {rdc}
rskinn8 n8a n8b {rskin}
lskinn8 n8a n8b {lskin}
llinen8 n8b n8 2.2n
clinen8 n8 0 1.25p
rdcn9 n8 n9a {rdc}
rskinn9 n9a n9b {rskin}
lskinn9 n9a n9b {lskin}
llinen9 n9b n9 2.2n
clinen9 n9 0 1.25p
rdcn10 n9 n10a {rdc}
rskinn10 n10a n10b {rskin}
lskinn10 n10a n10b {lskin}
llinen10 n10b n10 2.2n
clinen10 n10 0 1.25p
rdcn11 n10 n11a {rdc}
rskinn11 n11a n11b {rskin}
lskinn11 n11a n11b {lskin}
llinen11 n11b n11 2.2n
clinen11 n11 0 1.25p
rdcn12 n11 n12a {rdc}
rskinn12 n12a n12b {rskin}
lskinn12 n12a n12b {lskin}
llinen12 n12b n12 2.2n
clinen12 n12 0 1.25p
rdcn13 n12 n13a {rdc}
rskinn13 n13a n13b {rskin}
lskinn13 n13a n13b {lskin}
llinen13 n13b n13 2.2n
clinen13 n13 0 1.25p
rdcn14 n13 n14a {rdc}
rskinn14 n14a n14b {rskin}
lskinn14 n14a n14b {lskin}
llinen14 n14b n14 2.2n
clinen14 n14 0 1.25p
rdcn15 n14 n15a {rdc}
rskinn15 n15a n15b {rskin}
lskinn15 n15a n15b {lskin}
llinen15 n15b outn 2.2n
clinen15 outn 0 1.25p
.ends channel_long
