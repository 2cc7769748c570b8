* rx_delay: strobe delay line, inverter chain with 79 thermometer-coded MOS gate loads

.subckt rx_delay in out en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63 en64 en65 en66 en67 en68 en69 en70 en71 en72 en73 en74 en75 en76 en77 en78 vdd vss

* input buffer
Nn0 n0 in vss vss nmos_rvt l=20n nfin=2 $ light load for the front end, sharpens the edge for n1
Np0 n0 in vdd vdd pmos_rvt l=20n nfin=2 $ matched to the n device

* loaded chain
* Every stage has 2 fins. The drive per stage sets the step for a given load, and the p device
* matches the n device for equal edges.
Nn1 n1 n0 vss vss nmos_rvt l=20n nfin=2
Np1 n1 n0 vdd vdd pmos_rvt l=20n nfin=2
Nn2 n2 n1 vss vss nmos_rvt l=20n nfin=2
Np2 n2 n1 vdd vdd pmos_rvt l=20n nfin=2
Nn3 n3 n2 vss vss nmos_rvt l=20n nfin=2
Np3 n3 n2 vdd vdd pmos_rvt l=20n nfin=2
Nn4 n4 n3 vss vss nmos_rvt l=20n nfin=2
Np4 n4 n3 vdd vdd pmos_rvt l=20n nfin=2
Nn5 n5 n4 vss vss nmos_rvt l=20n nfin=2
Np5 n5 n4 vdd vdd pmos_rvt l=20n nfin=2
Nn6 n6 n5 vss vss nmos_rvt l=20n nfin=2
Np6 n6 n5 vdd vdd pmos_rvt l=20n nfin=2
Nn7 n7 n6 vss vss nmos_rvt l=20n nfin=2
Np7 n7 n6 vdd vdd pmos_rvt l=20n nfin=2
Nn8 n8 n7 vss vss nmos_rvt l=20n nfin=2
Np8 n8 n7 vdd vdd pmos_rvt l=20n nfin=2
Nn9 n9 n8 vss vss nmos_rvt l=20n nfin=2
Np9 n9 n8 vdd vdd pmos_rvt l=20n nfin=2
Nn10 n10 n9 vss vss nmos_rvt l=20n nfin=2
Np10 n10 n9 vdd vdd pmos_rvt l=20n nfin=2
Nn11 n11 n10 vss vss nmos_rvt l=20n nfin=2
Np11 n11 n10 vdd vdd pmos_rvt l=20n nfin=2
Nn12 n12 n11 vss vss nmos_rvt l=20n nfin=2
Np12 n12 n11 vdd vdd pmos_rvt l=20n nfin=2
Nn13 n13 n12 vss vss nmos_rvt l=20n nfin=2
Np13 n13 n12 vdd vdd pmos_rvt l=20n nfin=2
Nn14 n14 n13 vss vss nmos_rvt l=20n nfin=2
Np14 n14 n13 vdd vdd pmos_rvt l=20n nfin=2
Nn15 n15 n14 vss vss nmos_rvt l=20n nfin=2
Np15 n15 n14 vdd vdd pmos_rvt l=20n nfin=2
Nn16 n16 n15 vss vss nmos_rvt l=20n nfin=2
Np16 n16 n15 vdd vdd pmos_rvt l=20n nfin=2
Nn17 n17 n16 vss vss nmos_rvt l=20n nfin=2
Np17 n17 n16 vdd vdd pmos_rvt l=20n nfin=2
Nn18 n18 n17 vss vss nmos_rvt l=20n nfin=2
Np18 n18 n17 vdd vdd pmos_rvt l=20n nfin=2
Nn19 n19 n18 vss vss nmos_rvt l=20n nfin=2
Np19 n19 n18 vdd vdd pmos_rvt l=20n nfin=2
Nn20 n20 n19 vss vss nmos_rvt l=20n nfin=2
Np20 n20 n19 vdd vdd pmos_rvt l=20n nfin=2
Nn21 n21 n20 vss vss nmos_rvt l=20n nfin=2
Np21 n21 n20 vdd vdd pmos_rvt l=20n nfin=2
Nn22 n22 n21 vss vss nmos_rvt l=20n nfin=2
Np22 n22 n21 vdd vdd pmos_rvt l=20n nfin=2
Nn23 n23 n22 vss vss nmos_rvt l=20n nfin=2
Np23 n23 n22 vdd vdd pmos_rvt l=20n nfin=2
Nn24 n24 n23 vss vss nmos_rvt l=20n nfin=2
Np24 n24 n23 vdd vdd pmos_rvt l=20n nfin=2
Nn25 n25 n24 vss vss nmos_rvt l=20n nfin=2
Np25 n25 n24 vdd vdd pmos_rvt l=20n nfin=2
Nn26 n26 n25 vss vss nmos_rvt l=20n nfin=2
Np26 n26 n25 vdd vdd pmos_rvt l=20n nfin=2
Nn27 n27 n26 vss vss nmos_rvt l=20n nfin=2
Np27 n27 n26 vdd vdd pmos_rvt l=20n nfin=2
Nn28 n28 n27 vss vss nmos_rvt l=20n nfin=2
Np28 n28 n27 vdd vdd pmos_rvt l=20n nfin=2
Nn29 n29 n28 vss vss nmos_rvt l=20n nfin=2
Np29 n29 n28 vdd vdd pmos_rvt l=20n nfin=2
Nn30 n30 n29 vss vss nmos_rvt l=20n nfin=2
Np30 n30 n29 vdd vdd pmos_rvt l=20n nfin=2
Nn31 n31 n30 vss vss nmos_rvt l=20n nfin=2
Np31 n31 n30 vdd vdd pmos_rvt l=20n nfin=2

* output buffer
Nn32 n32 n31 vss vss nmos_rvt l=20n nfin=2 $ same input load as a chain stage, so the last loaded node steps like the others
Np32 n32 n31 vdd vdd pmos_rvt l=20n nfin=2 $ matched to the n device
Nn33 out n32 vss vss nmos_rvt l=20n nfin=4 $ drives the clock buffer input and wire
Np33 out n32 vdd vdd pmos_rvt l=20n nfin=4 $ matched to the n device

* switched loads
* Each load is a PMOS gate whose source and drain sit on its enable. It inverts, and so loads the
* node, only while the enable is high. Every enable loads two adjacent nodes, one rising and one
* falling, so a step keeps the duty cycle. The pair shifts by one node from one round of fifteen to
* the next, which cancels the small residue that a fixed pair order would leave. Each device is
* half of one step, and 3 fins give 2.3 ps a step at ss and 1.5 ps at ff.
Nc0a en0 n1 en0 vdd pmos_slvt l=20n nfin=3
Nc0b en0 n2 en0 vdd pmos_slvt l=20n nfin=3
Nc1a en1 n3 en1 vdd pmos_slvt l=20n nfin=3
Nc1b en1 n4 en1 vdd pmos_slvt l=20n nfin=3
Nc2a en2 n5 en2 vdd pmos_slvt l=20n nfin=3
Nc2b en2 n6 en2 vdd pmos_slvt l=20n nfin=3
Nc3a en3 n7 en3 vdd pmos_slvt l=20n nfin=3
Nc3b en3 n8 en3 vdd pmos_slvt l=20n nfin=3
Nc4a en4 n9 en4 vdd pmos_slvt l=20n nfin=3
Nc4b en4 n10 en4 vdd pmos_slvt l=20n nfin=3
Nc5a en5 n11 en5 vdd pmos_slvt l=20n nfin=3
Nc5b en5 n12 en5 vdd pmos_slvt l=20n nfin=3
Nc6a en6 n13 en6 vdd pmos_slvt l=20n nfin=3
Nc6b en6 n14 en6 vdd pmos_slvt l=20n nfin=3
Nc7a en7 n15 en7 vdd pmos_slvt l=20n nfin=3
Nc7b en7 n16 en7 vdd pmos_slvt l=20n nfin=3
Nc8a en8 n17 en8 vdd pmos_slvt l=20n nfin=3
Nc8b en8 n18 en8 vdd pmos_slvt l=20n nfin=3
Nc9a en9 n19 en9 vdd pmos_slvt l=20n nfin=3
Nc9b en9 n20 en9 vdd pmos_slvt l=20n nfin=3
Nc10a en10 n21 en10 vdd pmos_slvt l=20n nfin=3
Nc10b en10 n22 en10 vdd pmos_slvt l=20n nfin=3
Nc11a en11 n23 en11 vdd pmos_slvt l=20n nfin=3
Nc11b en11 n24 en11 vdd pmos_slvt l=20n nfin=3
Nc12a en12 n25 en12 vdd pmos_slvt l=20n nfin=3
Nc12b en12 n26 en12 vdd pmos_slvt l=20n nfin=3
Nc13a en13 n27 en13 vdd pmos_slvt l=20n nfin=3
Nc13b en13 n28 en13 vdd pmos_slvt l=20n nfin=3
Nc14a en14 n29 en14 vdd pmos_slvt l=20n nfin=3
Nc14b en14 n30 en14 vdd pmos_slvt l=20n nfin=3
Nc15a en15 n2 en15 vdd pmos_slvt l=20n nfin=3
Nc15b en15 n3 en15 vdd pmos_slvt l=20n nfin=3
Nc16a en16 n4 en16 vdd pmos_slvt l=20n nfin=3
Nc16b en16 n5 en16 vdd pmos_slvt l=20n nfin=3
Nc17a en17 n6 en17 vdd pmos_slvt l=20n nfin=3
Nc17b en17 n7 en17 vdd pmos_slvt l=20n nfin=3
Nc18a en18 n8 en18 vdd pmos_slvt l=20n nfin=3
Nc18b en18 n9 en18 vdd pmos_slvt l=20n nfin=3
Nc19a en19 n10 en19 vdd pmos_slvt l=20n nfin=3
Nc19b en19 n11 en19 vdd pmos_slvt l=20n nfin=3
Nc20a en20 n12 en20 vdd pmos_slvt l=20n nfin=3
Nc20b en20 n13 en20 vdd pmos_slvt l=20n nfin=3
Nc21a en21 n14 en21 vdd pmos_slvt l=20n nfin=3
Nc21b en21 n15 en21 vdd pmos_slvt l=20n nfin=3
Nc22a en22 n16 en22 vdd pmos_slvt l=20n nfin=3
Nc22b en22 n17 en22 vdd pmos_slvt l=20n nfin=3
Nc23a en23 n18 en23 vdd pmos_slvt l=20n nfin=3
Nc23b en23 n19 en23 vdd pmos_slvt l=20n nfin=3
Nc24a en24 n20 en24 vdd pmos_slvt l=20n nfin=3
Nc24b en24 n21 en24 vdd pmos_slvt l=20n nfin=3
Nc25a en25 n22 en25 vdd pmos_slvt l=20n nfin=3
Nc25b en25 n23 en25 vdd pmos_slvt l=20n nfin=3
Nc26a en26 n24 en26 vdd pmos_slvt l=20n nfin=3
Nc26b en26 n25 en26 vdd pmos_slvt l=20n nfin=3
Nc27a en27 n26 en27 vdd pmos_slvt l=20n nfin=3
Nc27b en27 n27 en27 vdd pmos_slvt l=20n nfin=3
Nc28a en28 n28 en28 vdd pmos_slvt l=20n nfin=3
Nc28b en28 n29 en28 vdd pmos_slvt l=20n nfin=3
Nc29a en29 n30 en29 vdd pmos_slvt l=20n nfin=3
Nc29b en29 n31 en29 vdd pmos_slvt l=20n nfin=3
Nc30a en30 n1 en30 vdd pmos_slvt l=20n nfin=3
Nc30b en30 n2 en30 vdd pmos_slvt l=20n nfin=3
Nc31a en31 n3 en31 vdd pmos_slvt l=20n nfin=3
Nc31b en31 n4 en31 vdd pmos_slvt l=20n nfin=3
Nc32a en32 n5 en32 vdd pmos_slvt l=20n nfin=3
Nc32b en32 n6 en32 vdd pmos_slvt l=20n nfin=3
Nc33a en33 n7 en33 vdd pmos_slvt l=20n nfin=3
Nc33b en33 n8 en33 vdd pmos_slvt l=20n nfin=3
Nc34a en34 n9 en34 vdd pmos_slvt l=20n nfin=3
Nc34b en34 n10 en34 vdd pmos_slvt l=20n nfin=3
Nc35a en35 n11 en35 vdd pmos_slvt l=20n nfin=3
Nc35b en35 n12 en35 vdd pmos_slvt l=20n nfin=3
Nc36a en36 n13 en36 vdd pmos_slvt l=20n nfin=3
Nc36b en36 n14 en36 vdd pmos_slvt l=20n nfin=3
Nc37a en37 n15 en37 vdd pmos_slvt l=20n nfin=3
Nc37b en37 n16 en37 vdd pmos_slvt l=20n nfin=3
Nc38a en38 n17 en38 vdd pmos_slvt l=20n nfin=3
Nc38b en38 n18 en38 vdd pmos_slvt l=20n nfin=3
Nc39a en39 n19 en39 vdd pmos_slvt l=20n nfin=3
Nc39b en39 n20 en39 vdd pmos_slvt l=20n nfin=3
Nc40a en40 n21 en40 vdd pmos_slvt l=20n nfin=3
Nc40b en40 n22 en40 vdd pmos_slvt l=20n nfin=3
Nc41a en41 n23 en41 vdd pmos_slvt l=20n nfin=3
Nc41b en41 n24 en41 vdd pmos_slvt l=20n nfin=3
Nc42a en42 n25 en42 vdd pmos_slvt l=20n nfin=3
Nc42b en42 n26 en42 vdd pmos_slvt l=20n nfin=3
Nc43a en43 n27 en43 vdd pmos_slvt l=20n nfin=3
Nc43b en43 n28 en43 vdd pmos_slvt l=20n nfin=3
Nc44a en44 n29 en44 vdd pmos_slvt l=20n nfin=3
Nc44b en44 n30 en44 vdd pmos_slvt l=20n nfin=3
Nc45a en45 n2 en45 vdd pmos_slvt l=20n nfin=3
Nc45b en45 n3 en45 vdd pmos_slvt l=20n nfin=3
Nc46a en46 n4 en46 vdd pmos_slvt l=20n nfin=3
Nc46b en46 n5 en46 vdd pmos_slvt l=20n nfin=3
Nc47a en47 n6 en47 vdd pmos_slvt l=20n nfin=3
Nc47b en47 n7 en47 vdd pmos_slvt l=20n nfin=3
Nc48a en48 n8 en48 vdd pmos_slvt l=20n nfin=3
Nc48b en48 n9 en48 vdd pmos_slvt l=20n nfin=3
Nc49a en49 n10 en49 vdd pmos_slvt l=20n nfin=3
Nc49b en49 n11 en49 vdd pmos_slvt l=20n nfin=3
Nc50a en50 n12 en50 vdd pmos_slvt l=20n nfin=3
Nc50b en50 n13 en50 vdd pmos_slvt l=20n nfin=3
Nc51a en51 n14 en51 vdd pmos_slvt l=20n nfin=3
Nc51b en51 n15 en51 vdd pmos_slvt l=20n nfin=3
Nc52a en52 n16 en52 vdd pmos_slvt l=20n nfin=3
Nc52b en52 n17 en52 vdd pmos_slvt l=20n nfin=3
Nc53a en53 n18 en53 vdd pmos_slvt l=20n nfin=3
Nc53b en53 n19 en53 vdd pmos_slvt l=20n nfin=3
Nc54a en54 n20 en54 vdd pmos_slvt l=20n nfin=3
Nc54b en54 n21 en54 vdd pmos_slvt l=20n nfin=3
Nc55a en55 n22 en55 vdd pmos_slvt l=20n nfin=3
Nc55b en55 n23 en55 vdd pmos_slvt l=20n nfin=3
Nc56a en56 n24 en56 vdd pmos_slvt l=20n nfin=3
Nc56b en56 n25 en56 vdd pmos_slvt l=20n nfin=3
Nc57a en57 n26 en57 vdd pmos_slvt l=20n nfin=3
Nc57b en57 n27 en57 vdd pmos_slvt l=20n nfin=3
Nc58a en58 n28 en58 vdd pmos_slvt l=20n nfin=3
Nc58b en58 n29 en58 vdd pmos_slvt l=20n nfin=3
Nc59a en59 n30 en59 vdd pmos_slvt l=20n nfin=3
Nc59b en59 n31 en59 vdd pmos_slvt l=20n nfin=3
Nc60a en60 n1 en60 vdd pmos_slvt l=20n nfin=3
Nc60b en60 n2 en60 vdd pmos_slvt l=20n nfin=3
Nc61a en61 n3 en61 vdd pmos_slvt l=20n nfin=3
Nc61b en61 n4 en61 vdd pmos_slvt l=20n nfin=3
Nc62a en62 n5 en62 vdd pmos_slvt l=20n nfin=3
Nc62b en62 n6 en62 vdd pmos_slvt l=20n nfin=3
Nc63a en63 n7 en63 vdd pmos_slvt l=20n nfin=3
Nc63b en63 n8 en63 vdd pmos_slvt l=20n nfin=3
Nc64a en64 n9 en64 vdd pmos_slvt l=20n nfin=3
Nc64b en64 n10 en64 vdd pmos_slvt l=20n nfin=3
Nc65a en65 n11 en65 vdd pmos_slvt l=20n nfin=3
Nc65b en65 n12 en65 vdd pmos_slvt l=20n nfin=3
Nc66a en66 n13 en66 vdd pmos_slvt l=20n nfin=3
Nc66b en66 n14 en66 vdd pmos_slvt l=20n nfin=3
Nc67a en67 n15 en67 vdd pmos_slvt l=20n nfin=3
Nc67b en67 n16 en67 vdd pmos_slvt l=20n nfin=3
Nc68a en68 n17 en68 vdd pmos_slvt l=20n nfin=3
Nc68b en68 n18 en68 vdd pmos_slvt l=20n nfin=3
Nc69a en69 n19 en69 vdd pmos_slvt l=20n nfin=3
Nc69b en69 n20 en69 vdd pmos_slvt l=20n nfin=3
Nc70a en70 n21 en70 vdd pmos_slvt l=20n nfin=3
Nc70b en70 n22 en70 vdd pmos_slvt l=20n nfin=3
Nc71a en71 n23 en71 vdd pmos_slvt l=20n nfin=3
Nc71b en71 n24 en71 vdd pmos_slvt l=20n nfin=3
Nc72a en72 n25 en72 vdd pmos_slvt l=20n nfin=3
Nc72b en72 n26 en72 vdd pmos_slvt l=20n nfin=3
Nc73a en73 n27 en73 vdd pmos_slvt l=20n nfin=3
Nc73b en73 n28 en73 vdd pmos_slvt l=20n nfin=3
Nc74a en74 n29 en74 vdd pmos_slvt l=20n nfin=3
Nc74b en74 n30 en74 vdd pmos_slvt l=20n nfin=3
Nc75a en75 n2 en75 vdd pmos_slvt l=20n nfin=3
Nc75b en75 n3 en75 vdd pmos_slvt l=20n nfin=3
Nc76a en76 n4 en76 vdd pmos_slvt l=20n nfin=3
Nc76b en76 n5 en76 vdd pmos_slvt l=20n nfin=3
Nc77a en77 n6 en77 vdd pmos_slvt l=20n nfin=3
Nc77b en77 n7 en77 vdd pmos_slvt l=20n nfin=3
Nc78a en78 n8 en78 vdd pmos_slvt l=20n nfin=3
Nc78b en78 n9 en78 vdd pmos_slvt l=20n nfin=3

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
Cn17 n17 vss {0.15f*wire_scale*cap_scale}
Cn18 n18 vss {0.15f*wire_scale*cap_scale}
Cn19 n19 vss {0.15f*wire_scale*cap_scale}
Cn20 n20 vss {0.15f*wire_scale*cap_scale}
Cn21 n21 vss {0.15f*wire_scale*cap_scale}
Cn22 n22 vss {0.15f*wire_scale*cap_scale}
Cn23 n23 vss {0.15f*wire_scale*cap_scale}
Cn24 n24 vss {0.15f*wire_scale*cap_scale}
Cn25 n25 vss {0.15f*wire_scale*cap_scale}
Cn26 n26 vss {0.15f*wire_scale*cap_scale}
Cn27 n27 vss {0.15f*wire_scale*cap_scale}
Cn28 n28 vss {0.15f*wire_scale*cap_scale}
Cn29 n29 vss {0.15f*wire_scale*cap_scale}
Cn30 n30 vss {0.15f*wire_scale*cap_scale}
Cn31 n31 vss {0.15f*wire_scale*cap_scale}
Cn32 n32 vss {0.15f*wire_scale*cap_scale}
Cout out vss {0.15f*wire_scale*cap_scale}

.ends rx_delay
