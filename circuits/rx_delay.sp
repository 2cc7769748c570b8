* rx_delay: strobe delay line, inverter chain with 79 thermometer-coded switched loads

.subckt rx_delay in out en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63 en64 en65 en66 en67 en68 en69 en70 en71 en72 en73 en74 en75 en76 en77 en78 vdd vss

* input buffer
Nn0 n0 in vss vss nmos_rvt l=20n nfin=6 $ a light load for the merge and a fanout of about 3 into n1
Np0 n0 in vdd vdd pmos_rvt l=20n nfin=6 $ matched to the n device
Nn1 n1 n0 vss vss nmos_slvt l=20n nfin=20 $ unloaded chain stage, so the first loaded node is driven like the others
Np1 n1 n0 vdd vdd pmos_slvt l=20n nfin=20 $ matched to the n device

* loaded chain
* The stages are slvt because a low threshold loses less drive at ss, which keeps the step at ss
* within about 1.35 times the step at ff. With 20 fins the wire on a node is a small part of its load.
Nn2 n2 n1 vss vss nmos_slvt l=20n nfin=20
Np2 n2 n1 vdd vdd pmos_slvt l=20n nfin=20
Nn3 n3 n2 vss vss nmos_slvt l=20n nfin=20
Np3 n3 n2 vdd vdd pmos_slvt l=20n nfin=20
Nn4 n4 n3 vss vss nmos_slvt l=20n nfin=20
Np4 n4 n3 vdd vdd pmos_slvt l=20n nfin=20
Nn5 n5 n4 vss vss nmos_slvt l=20n nfin=20
Np5 n5 n4 vdd vdd pmos_slvt l=20n nfin=20
Nn6 n6 n5 vss vss nmos_slvt l=20n nfin=20
Np6 n6 n5 vdd vdd pmos_slvt l=20n nfin=20
Nn7 n7 n6 vss vss nmos_slvt l=20n nfin=20
Np7 n7 n6 vdd vdd pmos_slvt l=20n nfin=20
Nn8 n8 n7 vss vss nmos_slvt l=20n nfin=20
Np8 n8 n7 vdd vdd pmos_slvt l=20n nfin=20
Nn9 n9 n8 vss vss nmos_slvt l=20n nfin=20
Np9 n9 n8 vdd vdd pmos_slvt l=20n nfin=20
Nn10 n10 n9 vss vss nmos_slvt l=20n nfin=20
Np10 n10 n9 vdd vdd pmos_slvt l=20n nfin=20
Nn11 n11 n10 vss vss nmos_slvt l=20n nfin=20
Np11 n11 n10 vdd vdd pmos_slvt l=20n nfin=20
Nn12 n12 n11 vss vss nmos_slvt l=20n nfin=20
Np12 n12 n11 vdd vdd pmos_slvt l=20n nfin=20
Nn13 n13 n12 vss vss nmos_slvt l=20n nfin=20
Np13 n13 n12 vdd vdd pmos_slvt l=20n nfin=20
Nn14 n14 n13 vss vss nmos_slvt l=20n nfin=20
Np14 n14 n13 vdd vdd pmos_slvt l=20n nfin=20
Nn15 n15 n14 vss vss nmos_slvt l=20n nfin=20
Np15 n15 n14 vdd vdd pmos_slvt l=20n nfin=20

* output buffer
Nn16 n16 n15 vss vss nmos_slvt l=20n nfin=20 $ same input load as a chain stage, so the last loaded node steps like the others
Np16 n16 n15 vdd vdd pmos_slvt l=20n nfin=20 $ matched to the n device
Nno out n16 vss vss nmos_rvt l=20n nfin=4 $ drives the clock buffer input and wire
Npo out n16 vdd vdd pmos_rvt l=20n nfin=4 $ matched to the n device

* switched loads
* Each half load is an NMOS switch from a chain node to its own plate. With the enable high the
* switch's channel and the plate load the node. With the enable low the node sees only the overlap
* of the switch on its own side, and a 1-fin PMOS from the plate to vss holds the plate near its
* threshold. The holder goes to vss because the switch's gate lifts a plate held at vdd to about
* 1.09 V as the enable rises, and the plate stays there while the node is high. Without a holder the
* plate floats and the operating point fails at ff and skew_vdd_low.
* Each enable loads two adjacent nodes, one rising and one falling, so a step keeps the duty cycle.
* Rounds of seven pairs from n2 alternate with rounds of six from n3, which keeps the small residue of
* a fixed pair order from building up. The 32-fin slvt switch sets the step against the stage drive.
Ns0a n2 en0 m0a vss nmos_slvt l=20n nfin=32
Nk0a m0a en0 vss vdd pmos_slvt l=20n nfin=1
Ns0b n3 en0 m0b vss nmos_slvt l=20n nfin=32
Nk0b m0b en0 vss vdd pmos_slvt l=20n nfin=1
Ns1a n4 en1 m1a vss nmos_slvt l=20n nfin=32
Nk1a m1a en1 vss vdd pmos_slvt l=20n nfin=1
Ns1b n5 en1 m1b vss nmos_slvt l=20n nfin=32
Nk1b m1b en1 vss vdd pmos_slvt l=20n nfin=1
Ns2a n6 en2 m2a vss nmos_slvt l=20n nfin=32
Nk2a m2a en2 vss vdd pmos_slvt l=20n nfin=1
Ns2b n7 en2 m2b vss nmos_slvt l=20n nfin=32
Nk2b m2b en2 vss vdd pmos_slvt l=20n nfin=1
Ns3a n8 en3 m3a vss nmos_slvt l=20n nfin=32
Nk3a m3a en3 vss vdd pmos_slvt l=20n nfin=1
Ns3b n9 en3 m3b vss nmos_slvt l=20n nfin=32
Nk3b m3b en3 vss vdd pmos_slvt l=20n nfin=1
Ns4a n10 en4 m4a vss nmos_slvt l=20n nfin=32
Nk4a m4a en4 vss vdd pmos_slvt l=20n nfin=1
Ns4b n11 en4 m4b vss nmos_slvt l=20n nfin=32
Nk4b m4b en4 vss vdd pmos_slvt l=20n nfin=1
Ns5a n12 en5 m5a vss nmos_slvt l=20n nfin=32
Nk5a m5a en5 vss vdd pmos_slvt l=20n nfin=1
Ns5b n13 en5 m5b vss nmos_slvt l=20n nfin=32
Nk5b m5b en5 vss vdd pmos_slvt l=20n nfin=1
Ns6a n14 en6 m6a vss nmos_slvt l=20n nfin=32
Nk6a m6a en6 vss vdd pmos_slvt l=20n nfin=1
Ns6b n15 en6 m6b vss nmos_slvt l=20n nfin=32
Nk6b m6b en6 vss vdd pmos_slvt l=20n nfin=1
Ns7a n3 en7 m7a vss nmos_slvt l=20n nfin=32
Nk7a m7a en7 vss vdd pmos_slvt l=20n nfin=1
Ns7b n4 en7 m7b vss nmos_slvt l=20n nfin=32
Nk7b m7b en7 vss vdd pmos_slvt l=20n nfin=1
Ns8a n5 en8 m8a vss nmos_slvt l=20n nfin=32
Nk8a m8a en8 vss vdd pmos_slvt l=20n nfin=1
Ns8b n6 en8 m8b vss nmos_slvt l=20n nfin=32
Nk8b m8b en8 vss vdd pmos_slvt l=20n nfin=1
Ns9a n7 en9 m9a vss nmos_slvt l=20n nfin=32
Nk9a m9a en9 vss vdd pmos_slvt l=20n nfin=1
Ns9b n8 en9 m9b vss nmos_slvt l=20n nfin=32
Nk9b m9b en9 vss vdd pmos_slvt l=20n nfin=1
Ns10a n9 en10 m10a vss nmos_slvt l=20n nfin=32
Nk10a m10a en10 vss vdd pmos_slvt l=20n nfin=1
Ns10b n10 en10 m10b vss nmos_slvt l=20n nfin=32
Nk10b m10b en10 vss vdd pmos_slvt l=20n nfin=1
Ns11a n11 en11 m11a vss nmos_slvt l=20n nfin=32
Nk11a m11a en11 vss vdd pmos_slvt l=20n nfin=1
Ns11b n12 en11 m11b vss nmos_slvt l=20n nfin=32
Nk11b m11b en11 vss vdd pmos_slvt l=20n nfin=1
Ns12a n13 en12 m12a vss nmos_slvt l=20n nfin=32
Nk12a m12a en12 vss vdd pmos_slvt l=20n nfin=1
Ns12b n14 en12 m12b vss nmos_slvt l=20n nfin=32
Nk12b m12b en12 vss vdd pmos_slvt l=20n nfin=1
Ns13a n2 en13 m13a vss nmos_slvt l=20n nfin=32
Nk13a m13a en13 vss vdd pmos_slvt l=20n nfin=1
Ns13b n3 en13 m13b vss nmos_slvt l=20n nfin=32
Nk13b m13b en13 vss vdd pmos_slvt l=20n nfin=1
Ns14a n4 en14 m14a vss nmos_slvt l=20n nfin=32
Nk14a m14a en14 vss vdd pmos_slvt l=20n nfin=1
Ns14b n5 en14 m14b vss nmos_slvt l=20n nfin=32
Nk14b m14b en14 vss vdd pmos_slvt l=20n nfin=1
Ns15a n6 en15 m15a vss nmos_slvt l=20n nfin=32
Nk15a m15a en15 vss vdd pmos_slvt l=20n nfin=1
Ns15b n7 en15 m15b vss nmos_slvt l=20n nfin=32
Nk15b m15b en15 vss vdd pmos_slvt l=20n nfin=1
Ns16a n8 en16 m16a vss nmos_slvt l=20n nfin=32
Nk16a m16a en16 vss vdd pmos_slvt l=20n nfin=1
Ns16b n9 en16 m16b vss nmos_slvt l=20n nfin=32
Nk16b m16b en16 vss vdd pmos_slvt l=20n nfin=1
Ns17a n10 en17 m17a vss nmos_slvt l=20n nfin=32
Nk17a m17a en17 vss vdd pmos_slvt l=20n nfin=1
Ns17b n11 en17 m17b vss nmos_slvt l=20n nfin=32
Nk17b m17b en17 vss vdd pmos_slvt l=20n nfin=1
Ns18a n12 en18 m18a vss nmos_slvt l=20n nfin=32
Nk18a m18a en18 vss vdd pmos_slvt l=20n nfin=1
Ns18b n13 en18 m18b vss nmos_slvt l=20n nfin=32
Nk18b m18b en18 vss vdd pmos_slvt l=20n nfin=1
Ns19a n14 en19 m19a vss nmos_slvt l=20n nfin=32
Nk19a m19a en19 vss vdd pmos_slvt l=20n nfin=1
Ns19b n15 en19 m19b vss nmos_slvt l=20n nfin=32
Nk19b m19b en19 vss vdd pmos_slvt l=20n nfin=1
Ns20a n3 en20 m20a vss nmos_slvt l=20n nfin=32
Nk20a m20a en20 vss vdd pmos_slvt l=20n nfin=1
Ns20b n4 en20 m20b vss nmos_slvt l=20n nfin=32
Nk20b m20b en20 vss vdd pmos_slvt l=20n nfin=1
Ns21a n5 en21 m21a vss nmos_slvt l=20n nfin=32
Nk21a m21a en21 vss vdd pmos_slvt l=20n nfin=1
Ns21b n6 en21 m21b vss nmos_slvt l=20n nfin=32
Nk21b m21b en21 vss vdd pmos_slvt l=20n nfin=1
Ns22a n7 en22 m22a vss nmos_slvt l=20n nfin=32
Nk22a m22a en22 vss vdd pmos_slvt l=20n nfin=1
Ns22b n8 en22 m22b vss nmos_slvt l=20n nfin=32
Nk22b m22b en22 vss vdd pmos_slvt l=20n nfin=1
Ns23a n9 en23 m23a vss nmos_slvt l=20n nfin=32
Nk23a m23a en23 vss vdd pmos_slvt l=20n nfin=1
Ns23b n10 en23 m23b vss nmos_slvt l=20n nfin=32
Nk23b m23b en23 vss vdd pmos_slvt l=20n nfin=1
Ns24a n11 en24 m24a vss nmos_slvt l=20n nfin=32
Nk24a m24a en24 vss vdd pmos_slvt l=20n nfin=1
Ns24b n12 en24 m24b vss nmos_slvt l=20n nfin=32
Nk24b m24b en24 vss vdd pmos_slvt l=20n nfin=1
Ns25a n13 en25 m25a vss nmos_slvt l=20n nfin=32
Nk25a m25a en25 vss vdd pmos_slvt l=20n nfin=1
Ns25b n14 en25 m25b vss nmos_slvt l=20n nfin=32
Nk25b m25b en25 vss vdd pmos_slvt l=20n nfin=1
Ns26a n2 en26 m26a vss nmos_slvt l=20n nfin=32
Nk26a m26a en26 vss vdd pmos_slvt l=20n nfin=1
Ns26b n3 en26 m26b vss nmos_slvt l=20n nfin=32
Nk26b m26b en26 vss vdd pmos_slvt l=20n nfin=1
Ns27a n4 en27 m27a vss nmos_slvt l=20n nfin=32
Nk27a m27a en27 vss vdd pmos_slvt l=20n nfin=1
Ns27b n5 en27 m27b vss nmos_slvt l=20n nfin=32
Nk27b m27b en27 vss vdd pmos_slvt l=20n nfin=1
Ns28a n6 en28 m28a vss nmos_slvt l=20n nfin=32
Nk28a m28a en28 vss vdd pmos_slvt l=20n nfin=1
Ns28b n7 en28 m28b vss nmos_slvt l=20n nfin=32
Nk28b m28b en28 vss vdd pmos_slvt l=20n nfin=1
Ns29a n8 en29 m29a vss nmos_slvt l=20n nfin=32
Nk29a m29a en29 vss vdd pmos_slvt l=20n nfin=1
Ns29b n9 en29 m29b vss nmos_slvt l=20n nfin=32
Nk29b m29b en29 vss vdd pmos_slvt l=20n nfin=1
Ns30a n10 en30 m30a vss nmos_slvt l=20n nfin=32
Nk30a m30a en30 vss vdd pmos_slvt l=20n nfin=1
Ns30b n11 en30 m30b vss nmos_slvt l=20n nfin=32
Nk30b m30b en30 vss vdd pmos_slvt l=20n nfin=1
Ns31a n12 en31 m31a vss nmos_slvt l=20n nfin=32
Nk31a m31a en31 vss vdd pmos_slvt l=20n nfin=1
Ns31b n13 en31 m31b vss nmos_slvt l=20n nfin=32
Nk31b m31b en31 vss vdd pmos_slvt l=20n nfin=1
Ns32a n14 en32 m32a vss nmos_slvt l=20n nfin=32
Nk32a m32a en32 vss vdd pmos_slvt l=20n nfin=1
Ns32b n15 en32 m32b vss nmos_slvt l=20n nfin=32
Nk32b m32b en32 vss vdd pmos_slvt l=20n nfin=1
Ns33a n3 en33 m33a vss nmos_slvt l=20n nfin=32
Nk33a m33a en33 vss vdd pmos_slvt l=20n nfin=1
Ns33b n4 en33 m33b vss nmos_slvt l=20n nfin=32
Nk33b m33b en33 vss vdd pmos_slvt l=20n nfin=1
Ns34a n5 en34 m34a vss nmos_slvt l=20n nfin=32
Nk34a m34a en34 vss vdd pmos_slvt l=20n nfin=1
Ns34b n6 en34 m34b vss nmos_slvt l=20n nfin=32
Nk34b m34b en34 vss vdd pmos_slvt l=20n nfin=1
Ns35a n7 en35 m35a vss nmos_slvt l=20n nfin=32
Nk35a m35a en35 vss vdd pmos_slvt l=20n nfin=1
Ns35b n8 en35 m35b vss nmos_slvt l=20n nfin=32
Nk35b m35b en35 vss vdd pmos_slvt l=20n nfin=1
Ns36a n9 en36 m36a vss nmos_slvt l=20n nfin=32
Nk36a m36a en36 vss vdd pmos_slvt l=20n nfin=1
Ns36b n10 en36 m36b vss nmos_slvt l=20n nfin=32
Nk36b m36b en36 vss vdd pmos_slvt l=20n nfin=1
Ns37a n11 en37 m37a vss nmos_slvt l=20n nfin=32
Nk37a m37a en37 vss vdd pmos_slvt l=20n nfin=1
Ns37b n12 en37 m37b vss nmos_slvt l=20n nfin=32
Nk37b m37b en37 vss vdd pmos_slvt l=20n nfin=1
Ns38a n13 en38 m38a vss nmos_slvt l=20n nfin=32
Nk38a m38a en38 vss vdd pmos_slvt l=20n nfin=1
Ns38b n14 en38 m38b vss nmos_slvt l=20n nfin=32
Nk38b m38b en38 vss vdd pmos_slvt l=20n nfin=1
Ns39a n2 en39 m39a vss nmos_slvt l=20n nfin=32
Nk39a m39a en39 vss vdd pmos_slvt l=20n nfin=1
Ns39b n3 en39 m39b vss nmos_slvt l=20n nfin=32
Nk39b m39b en39 vss vdd pmos_slvt l=20n nfin=1
Ns40a n4 en40 m40a vss nmos_slvt l=20n nfin=32
Nk40a m40a en40 vss vdd pmos_slvt l=20n nfin=1
Ns40b n5 en40 m40b vss nmos_slvt l=20n nfin=32
Nk40b m40b en40 vss vdd pmos_slvt l=20n nfin=1
Ns41a n6 en41 m41a vss nmos_slvt l=20n nfin=32
Nk41a m41a en41 vss vdd pmos_slvt l=20n nfin=1
Ns41b n7 en41 m41b vss nmos_slvt l=20n nfin=32
Nk41b m41b en41 vss vdd pmos_slvt l=20n nfin=1
Ns42a n8 en42 m42a vss nmos_slvt l=20n nfin=32
Nk42a m42a en42 vss vdd pmos_slvt l=20n nfin=1
Ns42b n9 en42 m42b vss nmos_slvt l=20n nfin=32
Nk42b m42b en42 vss vdd pmos_slvt l=20n nfin=1
Ns43a n10 en43 m43a vss nmos_slvt l=20n nfin=32
Nk43a m43a en43 vss vdd pmos_slvt l=20n nfin=1
Ns43b n11 en43 m43b vss nmos_slvt l=20n nfin=32
Nk43b m43b en43 vss vdd pmos_slvt l=20n nfin=1
Ns44a n12 en44 m44a vss nmos_slvt l=20n nfin=32
Nk44a m44a en44 vss vdd pmos_slvt l=20n nfin=1
Ns44b n13 en44 m44b vss nmos_slvt l=20n nfin=32
Nk44b m44b en44 vss vdd pmos_slvt l=20n nfin=1
Ns45a n14 en45 m45a vss nmos_slvt l=20n nfin=32
Nk45a m45a en45 vss vdd pmos_slvt l=20n nfin=1
Ns45b n15 en45 m45b vss nmos_slvt l=20n nfin=32
Nk45b m45b en45 vss vdd pmos_slvt l=20n nfin=1
Ns46a n3 en46 m46a vss nmos_slvt l=20n nfin=32
Nk46a m46a en46 vss vdd pmos_slvt l=20n nfin=1
Ns46b n4 en46 m46b vss nmos_slvt l=20n nfin=32
Nk46b m46b en46 vss vdd pmos_slvt l=20n nfin=1
Ns47a n5 en47 m47a vss nmos_slvt l=20n nfin=32
Nk47a m47a en47 vss vdd pmos_slvt l=20n nfin=1
Ns47b n6 en47 m47b vss nmos_slvt l=20n nfin=32
Nk47b m47b en47 vss vdd pmos_slvt l=20n nfin=1
Ns48a n7 en48 m48a vss nmos_slvt l=20n nfin=32
Nk48a m48a en48 vss vdd pmos_slvt l=20n nfin=1
Ns48b n8 en48 m48b vss nmos_slvt l=20n nfin=32
Nk48b m48b en48 vss vdd pmos_slvt l=20n nfin=1
Ns49a n9 en49 m49a vss nmos_slvt l=20n nfin=32
Nk49a m49a en49 vss vdd pmos_slvt l=20n nfin=1
Ns49b n10 en49 m49b vss nmos_slvt l=20n nfin=32
Nk49b m49b en49 vss vdd pmos_slvt l=20n nfin=1
Ns50a n11 en50 m50a vss nmos_slvt l=20n nfin=32
Nk50a m50a en50 vss vdd pmos_slvt l=20n nfin=1
Ns50b n12 en50 m50b vss nmos_slvt l=20n nfin=32
Nk50b m50b en50 vss vdd pmos_slvt l=20n nfin=1
Ns51a n13 en51 m51a vss nmos_slvt l=20n nfin=32
Nk51a m51a en51 vss vdd pmos_slvt l=20n nfin=1
Ns51b n14 en51 m51b vss nmos_slvt l=20n nfin=32
Nk51b m51b en51 vss vdd pmos_slvt l=20n nfin=1
Ns52a n2 en52 m52a vss nmos_slvt l=20n nfin=32
Nk52a m52a en52 vss vdd pmos_slvt l=20n nfin=1
Ns52b n3 en52 m52b vss nmos_slvt l=20n nfin=32
Nk52b m52b en52 vss vdd pmos_slvt l=20n nfin=1
Ns53a n4 en53 m53a vss nmos_slvt l=20n nfin=32
Nk53a m53a en53 vss vdd pmos_slvt l=20n nfin=1
Ns53b n5 en53 m53b vss nmos_slvt l=20n nfin=32
Nk53b m53b en53 vss vdd pmos_slvt l=20n nfin=1
Ns54a n6 en54 m54a vss nmos_slvt l=20n nfin=32
Nk54a m54a en54 vss vdd pmos_slvt l=20n nfin=1
Ns54b n7 en54 m54b vss nmos_slvt l=20n nfin=32
Nk54b m54b en54 vss vdd pmos_slvt l=20n nfin=1
Ns55a n8 en55 m55a vss nmos_slvt l=20n nfin=32
Nk55a m55a en55 vss vdd pmos_slvt l=20n nfin=1
Ns55b n9 en55 m55b vss nmos_slvt l=20n nfin=32
Nk55b m55b en55 vss vdd pmos_slvt l=20n nfin=1
Ns56a n10 en56 m56a vss nmos_slvt l=20n nfin=32
Nk56a m56a en56 vss vdd pmos_slvt l=20n nfin=1
Ns56b n11 en56 m56b vss nmos_slvt l=20n nfin=32
Nk56b m56b en56 vss vdd pmos_slvt l=20n nfin=1
Ns57a n12 en57 m57a vss nmos_slvt l=20n nfin=32
Nk57a m57a en57 vss vdd pmos_slvt l=20n nfin=1
Ns57b n13 en57 m57b vss nmos_slvt l=20n nfin=32
Nk57b m57b en57 vss vdd pmos_slvt l=20n nfin=1
Ns58a n14 en58 m58a vss nmos_slvt l=20n nfin=32
Nk58a m58a en58 vss vdd pmos_slvt l=20n nfin=1
Ns58b n15 en58 m58b vss nmos_slvt l=20n nfin=32
Nk58b m58b en58 vss vdd pmos_slvt l=20n nfin=1
Ns59a n3 en59 m59a vss nmos_slvt l=20n nfin=32
Nk59a m59a en59 vss vdd pmos_slvt l=20n nfin=1
Ns59b n4 en59 m59b vss nmos_slvt l=20n nfin=32
Nk59b m59b en59 vss vdd pmos_slvt l=20n nfin=1
Ns60a n5 en60 m60a vss nmos_slvt l=20n nfin=32
Nk60a m60a en60 vss vdd pmos_slvt l=20n nfin=1
Ns60b n6 en60 m60b vss nmos_slvt l=20n nfin=32
Nk60b m60b en60 vss vdd pmos_slvt l=20n nfin=1
Ns61a n7 en61 m61a vss nmos_slvt l=20n nfin=32
Nk61a m61a en61 vss vdd pmos_slvt l=20n nfin=1
Ns61b n8 en61 m61b vss nmos_slvt l=20n nfin=32
Nk61b m61b en61 vss vdd pmos_slvt l=20n nfin=1
Ns62a n9 en62 m62a vss nmos_slvt l=20n nfin=32
Nk62a m62a en62 vss vdd pmos_slvt l=20n nfin=1
Ns62b n10 en62 m62b vss nmos_slvt l=20n nfin=32
Nk62b m62b en62 vss vdd pmos_slvt l=20n nfin=1
Ns63a n11 en63 m63a vss nmos_slvt l=20n nfin=32
Nk63a m63a en63 vss vdd pmos_slvt l=20n nfin=1
Ns63b n12 en63 m63b vss nmos_slvt l=20n nfin=32
Nk63b m63b en63 vss vdd pmos_slvt l=20n nfin=1
Ns64a n13 en64 m64a vss nmos_slvt l=20n nfin=32
Nk64a m64a en64 vss vdd pmos_slvt l=20n nfin=1
Ns64b n14 en64 m64b vss nmos_slvt l=20n nfin=32
Nk64b m64b en64 vss vdd pmos_slvt l=20n nfin=1
Ns65a n2 en65 m65a vss nmos_slvt l=20n nfin=32
Nk65a m65a en65 vss vdd pmos_slvt l=20n nfin=1
Ns65b n3 en65 m65b vss nmos_slvt l=20n nfin=32
Nk65b m65b en65 vss vdd pmos_slvt l=20n nfin=1
Ns66a n4 en66 m66a vss nmos_slvt l=20n nfin=32
Nk66a m66a en66 vss vdd pmos_slvt l=20n nfin=1
Ns66b n5 en66 m66b vss nmos_slvt l=20n nfin=32
Nk66b m66b en66 vss vdd pmos_slvt l=20n nfin=1
Ns67a n6 en67 m67a vss nmos_slvt l=20n nfin=32
Nk67a m67a en67 vss vdd pmos_slvt l=20n nfin=1
Ns67b n7 en67 m67b vss nmos_slvt l=20n nfin=32
Nk67b m67b en67 vss vdd pmos_slvt l=20n nfin=1
Ns68a n8 en68 m68a vss nmos_slvt l=20n nfin=32
Nk68a m68a en68 vss vdd pmos_slvt l=20n nfin=1
Ns68b n9 en68 m68b vss nmos_slvt l=20n nfin=32
Nk68b m68b en68 vss vdd pmos_slvt l=20n nfin=1
Ns69a n10 en69 m69a vss nmos_slvt l=20n nfin=32
Nk69a m69a en69 vss vdd pmos_slvt l=20n nfin=1
Ns69b n11 en69 m69b vss nmos_slvt l=20n nfin=32
Nk69b m69b en69 vss vdd pmos_slvt l=20n nfin=1
Ns70a n12 en70 m70a vss nmos_slvt l=20n nfin=32
Nk70a m70a en70 vss vdd pmos_slvt l=20n nfin=1
Ns70b n13 en70 m70b vss nmos_slvt l=20n nfin=32
Nk70b m70b en70 vss vdd pmos_slvt l=20n nfin=1
Ns71a n14 en71 m71a vss nmos_slvt l=20n nfin=32
Nk71a m71a en71 vss vdd pmos_slvt l=20n nfin=1
Ns71b n15 en71 m71b vss nmos_slvt l=20n nfin=32
Nk71b m71b en71 vss vdd pmos_slvt l=20n nfin=1
Ns72a n3 en72 m72a vss nmos_slvt l=20n nfin=32
Nk72a m72a en72 vss vdd pmos_slvt l=20n nfin=1
Ns72b n4 en72 m72b vss nmos_slvt l=20n nfin=32
Nk72b m72b en72 vss vdd pmos_slvt l=20n nfin=1
Ns73a n5 en73 m73a vss nmos_slvt l=20n nfin=32
Nk73a m73a en73 vss vdd pmos_slvt l=20n nfin=1
Ns73b n6 en73 m73b vss nmos_slvt l=20n nfin=32
Nk73b m73b en73 vss vdd pmos_slvt l=20n nfin=1
Ns74a n7 en74 m74a vss nmos_slvt l=20n nfin=32
Nk74a m74a en74 vss vdd pmos_slvt l=20n nfin=1
Ns74b n8 en74 m74b vss nmos_slvt l=20n nfin=32
Nk74b m74b en74 vss vdd pmos_slvt l=20n nfin=1
Ns75a n9 en75 m75a vss nmos_slvt l=20n nfin=32
Nk75a m75a en75 vss vdd pmos_slvt l=20n nfin=1
Ns75b n10 en75 m75b vss nmos_slvt l=20n nfin=32
Nk75b m75b en75 vss vdd pmos_slvt l=20n nfin=1
Ns76a n11 en76 m76a vss nmos_slvt l=20n nfin=32
Nk76a m76a en76 vss vdd pmos_slvt l=20n nfin=1
Ns76b n12 en76 m76b vss nmos_slvt l=20n nfin=32
Nk76b m76b en76 vss vdd pmos_slvt l=20n nfin=1
Ns77a n13 en77 m77a vss nmos_slvt l=20n nfin=32
Nk77a m77a en77 vss vdd pmos_slvt l=20n nfin=1
Ns77b n14 en77 m77b vss nmos_slvt l=20n nfin=32
Nk77b m77b en77 vss vdd pmos_slvt l=20n nfin=1
Ns78a n2 en78 m78a vss nmos_slvt l=20n nfin=32
Nk78a m78a en78 vss vdd pmos_slvt l=20n nfin=1
Ns78b n3 en78 m78b vss nmos_slvt l=20n nfin=32
Nk78b m78b en78 vss vdd pmos_slvt l=20n nfin=1

* wire loads
Cn0 n0 vss {0.15f*wire_scale*cap_scale}
Cn1 n1 vss {0.15f*wire_scale*cap_scale}
Cn2 n2 vss {0.15f*wire_scale*cap_scale}
Cn3 n3 vss {0.15f*wire_scale*cap_scale}
Cn4 n4 vss {0.15f*wire_scale*cap_scale}
Cn5 n5 vss {0.15f*wire_scale*cap_scale}
Cn6 n6 vss {0.15f*wire_scale*cap_scale}
Cn7 n7 vss {0.15f*wire_scale*cap_scale}
Cn8 n8 vss {0.15f*wire_scale*cap_scale}
Cn9 n9 vss {0.15f*wire_scale*cap_scale}
Cn10 n10 vss {0.15f*wire_scale*cap_scale}
Cn11 n11 vss {0.15f*wire_scale*cap_scale}
Cn12 n12 vss {0.15f*wire_scale*cap_scale}
Cn13 n13 vss {0.15f*wire_scale*cap_scale}
Cn14 n14 vss {0.15f*wire_scale*cap_scale}
Cn15 n15 vss {0.15f*wire_scale*cap_scale}
Cn16 n16 vss {0.15f*wire_scale*cap_scale}
Cout out vss {0.15f*wire_scale*cap_scale}
Cm0a m0a vss {0.15f*wire_scale*cap_scale}
Cm0b m0b vss {0.15f*wire_scale*cap_scale}
Cm1a m1a vss {0.15f*wire_scale*cap_scale}
Cm1b m1b vss {0.15f*wire_scale*cap_scale}
Cm2a m2a vss {0.15f*wire_scale*cap_scale}
Cm2b m2b vss {0.15f*wire_scale*cap_scale}
Cm3a m3a vss {0.15f*wire_scale*cap_scale}
Cm3b m3b vss {0.15f*wire_scale*cap_scale}
Cm4a m4a vss {0.15f*wire_scale*cap_scale}
Cm4b m4b vss {0.15f*wire_scale*cap_scale}
Cm5a m5a vss {0.15f*wire_scale*cap_scale}
Cm5b m5b vss {0.15f*wire_scale*cap_scale}
Cm6a m6a vss {0.15f*wire_scale*cap_scale}
Cm6b m6b vss {0.15f*wire_scale*cap_scale}
Cm7a m7a vss {0.15f*wire_scale*cap_scale}
Cm7b m7b vss {0.15f*wire_scale*cap_scale}
Cm8a m8a vss {0.15f*wire_scale*cap_scale}
Cm8b m8b vss {0.15f*wire_scale*cap_scale}
Cm9a m9a vss {0.15f*wire_scale*cap_scale}
Cm9b m9b vss {0.15f*wire_scale*cap_scale}
Cm10a m10a vss {0.15f*wire_scale*cap_scale}
Cm10b m10b vss {0.15f*wire_scale*cap_scale}
Cm11a m11a vss {0.15f*wire_scale*cap_scale}
Cm11b m11b vss {0.15f*wire_scale*cap_scale}
Cm12a m12a vss {0.15f*wire_scale*cap_scale}
Cm12b m12b vss {0.15f*wire_scale*cap_scale}
Cm13a m13a vss {0.15f*wire_scale*cap_scale}
Cm13b m13b vss {0.15f*wire_scale*cap_scale}
Cm14a m14a vss {0.15f*wire_scale*cap_scale}
Cm14b m14b vss {0.15f*wire_scale*cap_scale}
Cm15a m15a vss {0.15f*wire_scale*cap_scale}
Cm15b m15b vss {0.15f*wire_scale*cap_scale}
Cm16a m16a vss {0.15f*wire_scale*cap_scale}
Cm16b m16b vss {0.15f*wire_scale*cap_scale}
Cm17a m17a vss {0.15f*wire_scale*cap_scale}
Cm17b m17b vss {0.15f*wire_scale*cap_scale}
Cm18a m18a vss {0.15f*wire_scale*cap_scale}
Cm18b m18b vss {0.15f*wire_scale*cap_scale}
Cm19a m19a vss {0.15f*wire_scale*cap_scale}
Cm19b m19b vss {0.15f*wire_scale*cap_scale}
Cm20a m20a vss {0.15f*wire_scale*cap_scale}
Cm20b m20b vss {0.15f*wire_scale*cap_scale}
Cm21a m21a vss {0.15f*wire_scale*cap_scale}
Cm21b m21b vss {0.15f*wire_scale*cap_scale}
Cm22a m22a vss {0.15f*wire_scale*cap_scale}
Cm22b m22b vss {0.15f*wire_scale*cap_scale}
Cm23a m23a vss {0.15f*wire_scale*cap_scale}
Cm23b m23b vss {0.15f*wire_scale*cap_scale}
Cm24a m24a vss {0.15f*wire_scale*cap_scale}
Cm24b m24b vss {0.15f*wire_scale*cap_scale}
Cm25a m25a vss {0.15f*wire_scale*cap_scale}
Cm25b m25b vss {0.15f*wire_scale*cap_scale}
Cm26a m26a vss {0.15f*wire_scale*cap_scale}
Cm26b m26b vss {0.15f*wire_scale*cap_scale}
Cm27a m27a vss {0.15f*wire_scale*cap_scale}
Cm27b m27b vss {0.15f*wire_scale*cap_scale}
Cm28a m28a vss {0.15f*wire_scale*cap_scale}
Cm28b m28b vss {0.15f*wire_scale*cap_scale}
Cm29a m29a vss {0.15f*wire_scale*cap_scale}
Cm29b m29b vss {0.15f*wire_scale*cap_scale}
Cm30a m30a vss {0.15f*wire_scale*cap_scale}
Cm30b m30b vss {0.15f*wire_scale*cap_scale}
Cm31a m31a vss {0.15f*wire_scale*cap_scale}
Cm31b m31b vss {0.15f*wire_scale*cap_scale}
Cm32a m32a vss {0.15f*wire_scale*cap_scale}
Cm32b m32b vss {0.15f*wire_scale*cap_scale}
Cm33a m33a vss {0.15f*wire_scale*cap_scale}
Cm33b m33b vss {0.15f*wire_scale*cap_scale}
Cm34a m34a vss {0.15f*wire_scale*cap_scale}
Cm34b m34b vss {0.15f*wire_scale*cap_scale}
Cm35a m35a vss {0.15f*wire_scale*cap_scale}
Cm35b m35b vss {0.15f*wire_scale*cap_scale}
Cm36a m36a vss {0.15f*wire_scale*cap_scale}
Cm36b m36b vss {0.15f*wire_scale*cap_scale}
Cm37a m37a vss {0.15f*wire_scale*cap_scale}
Cm37b m37b vss {0.15f*wire_scale*cap_scale}
Cm38a m38a vss {0.15f*wire_scale*cap_scale}
Cm38b m38b vss {0.15f*wire_scale*cap_scale}
Cm39a m39a vss {0.15f*wire_scale*cap_scale}
Cm39b m39b vss {0.15f*wire_scale*cap_scale}
Cm40a m40a vss {0.15f*wire_scale*cap_scale}
Cm40b m40b vss {0.15f*wire_scale*cap_scale}
Cm41a m41a vss {0.15f*wire_scale*cap_scale}
Cm41b m41b vss {0.15f*wire_scale*cap_scale}
Cm42a m42a vss {0.15f*wire_scale*cap_scale}
Cm42b m42b vss {0.15f*wire_scale*cap_scale}
Cm43a m43a vss {0.15f*wire_scale*cap_scale}
Cm43b m43b vss {0.15f*wire_scale*cap_scale}
Cm44a m44a vss {0.15f*wire_scale*cap_scale}
Cm44b m44b vss {0.15f*wire_scale*cap_scale}
Cm45a m45a vss {0.15f*wire_scale*cap_scale}
Cm45b m45b vss {0.15f*wire_scale*cap_scale}
Cm46a m46a vss {0.15f*wire_scale*cap_scale}
Cm46b m46b vss {0.15f*wire_scale*cap_scale}
Cm47a m47a vss {0.15f*wire_scale*cap_scale}
Cm47b m47b vss {0.15f*wire_scale*cap_scale}
Cm48a m48a vss {0.15f*wire_scale*cap_scale}
Cm48b m48b vss {0.15f*wire_scale*cap_scale}
Cm49a m49a vss {0.15f*wire_scale*cap_scale}
Cm49b m49b vss {0.15f*wire_scale*cap_scale}
Cm50a m50a vss {0.15f*wire_scale*cap_scale}
Cm50b m50b vss {0.15f*wire_scale*cap_scale}
Cm51a m51a vss {0.15f*wire_scale*cap_scale}
Cm51b m51b vss {0.15f*wire_scale*cap_scale}
Cm52a m52a vss {0.15f*wire_scale*cap_scale}
Cm52b m52b vss {0.15f*wire_scale*cap_scale}
Cm53a m53a vss {0.15f*wire_scale*cap_scale}
Cm53b m53b vss {0.15f*wire_scale*cap_scale}
Cm54a m54a vss {0.15f*wire_scale*cap_scale}
Cm54b m54b vss {0.15f*wire_scale*cap_scale}
Cm55a m55a vss {0.15f*wire_scale*cap_scale}
Cm55b m55b vss {0.15f*wire_scale*cap_scale}
Cm56a m56a vss {0.15f*wire_scale*cap_scale}
Cm56b m56b vss {0.15f*wire_scale*cap_scale}
Cm57a m57a vss {0.15f*wire_scale*cap_scale}
Cm57b m57b vss {0.15f*wire_scale*cap_scale}
Cm58a m58a vss {0.15f*wire_scale*cap_scale}
Cm58b m58b vss {0.15f*wire_scale*cap_scale}
Cm59a m59a vss {0.15f*wire_scale*cap_scale}
Cm59b m59b vss {0.15f*wire_scale*cap_scale}
Cm60a m60a vss {0.15f*wire_scale*cap_scale}
Cm60b m60b vss {0.15f*wire_scale*cap_scale}
Cm61a m61a vss {0.15f*wire_scale*cap_scale}
Cm61b m61b vss {0.15f*wire_scale*cap_scale}
Cm62a m62a vss {0.15f*wire_scale*cap_scale}
Cm62b m62b vss {0.15f*wire_scale*cap_scale}
Cm63a m63a vss {0.15f*wire_scale*cap_scale}
Cm63b m63b vss {0.15f*wire_scale*cap_scale}
Cm64a m64a vss {0.15f*wire_scale*cap_scale}
Cm64b m64b vss {0.15f*wire_scale*cap_scale}
Cm65a m65a vss {0.15f*wire_scale*cap_scale}
Cm65b m65b vss {0.15f*wire_scale*cap_scale}
Cm66a m66a vss {0.15f*wire_scale*cap_scale}
Cm66b m66b vss {0.15f*wire_scale*cap_scale}
Cm67a m67a vss {0.15f*wire_scale*cap_scale}
Cm67b m67b vss {0.15f*wire_scale*cap_scale}
Cm68a m68a vss {0.15f*wire_scale*cap_scale}
Cm68b m68b vss {0.15f*wire_scale*cap_scale}
Cm69a m69a vss {0.15f*wire_scale*cap_scale}
Cm69b m69b vss {0.15f*wire_scale*cap_scale}
Cm70a m70a vss {0.15f*wire_scale*cap_scale}
Cm70b m70b vss {0.15f*wire_scale*cap_scale}
Cm71a m71a vss {0.15f*wire_scale*cap_scale}
Cm71b m71b vss {0.15f*wire_scale*cap_scale}
Cm72a m72a vss {0.15f*wire_scale*cap_scale}
Cm72b m72b vss {0.15f*wire_scale*cap_scale}
Cm73a m73a vss {0.15f*wire_scale*cap_scale}
Cm73b m73b vss {0.15f*wire_scale*cap_scale}
Cm74a m74a vss {0.15f*wire_scale*cap_scale}
Cm74b m74b vss {0.15f*wire_scale*cap_scale}
Cm75a m75a vss {0.15f*wire_scale*cap_scale}
Cm75b m75b vss {0.15f*wire_scale*cap_scale}
Cm76a m76a vss {0.15f*wire_scale*cap_scale}
Cm76b m76b vss {0.15f*wire_scale*cap_scale}
Cm77a m77a vss {0.15f*wire_scale*cap_scale}
Cm77b m77b vss {0.15f*wire_scale*cap_scale}
Cm78a m78a vss {0.15f*wire_scale*cap_scale}
Cm78b m78b vss {0.15f*wire_scale*cap_scale}

.ends rx_delay
