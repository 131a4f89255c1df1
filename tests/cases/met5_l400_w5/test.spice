.subckt test p1 p2 sub
Cpad1 p1 sub 32.1f
Cpad2 p2 sub 32.1f
R1 p1 n1 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R2 n1 n2 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R3 n2 n3 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R4 n3 n4 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R5 n4 n5 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R6 n5 n6 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R7 n6 n7 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R8 n7 n8 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R9 n8 n9 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R10 n9 n10 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R11 n10 n11 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R12 n11 n12 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R13 n12 n13 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R14 n13 n14 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R15 n14 n15 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R16 n15 n16 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R17 n16 n17 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R18 n17 n18 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R19 n18 n19 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R20 n19 n20 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R21 n20 n21 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R22 n21 n22 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R23 n22 n23 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R24 n23 n24 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R25 n24 n25 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R26 n25 n26 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R27 n26 n27 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R28 n27 n28 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R29 n28 n29 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R30 n29 n30 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R31 n30 n31 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R32 n31 n32 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R33 n32 n33 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R34 n33 n34 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R35 n34 n35 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R36 n35 n36 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R37 n36 n37 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R38 n37 n38 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R39 n38 n39 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R40 n39 n40 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R41 n40 n41 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R42 n41 n42 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R43 n42 n43 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R44 n43 n44 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R45 n44 n45 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R46 n45 n46 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R47 n46 n47 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R48 n47 n48 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R49 n48 n49 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R50 n49 n50 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R51 n50 n51 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R52 n51 n52 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R53 n52 n53 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R54 n53 n54 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R55 n54 n55 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R56 n55 n56 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R57 n56 n57 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R58 n57 n58 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R59 n58 n59 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R60 n59 n60 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R61 n60 n61 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R62 n61 n62 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R63 n62 n63 sky130_fd_pr__res_generic_m5 w=5 l=6.25
R64 n63 p2 sky130_fd_pr__res_generic_m5 w=5 l=6.25
C0 p1 sub 0.34140625f
C1 n1 sub 0.6828125f
C2 n2 sub 0.6828125f
C3 n3 sub 0.6828125f
C4 n4 sub 0.6828125f
C5 n5 sub 0.6828125f
C6 n6 sub 0.6828125f
C7 n7 sub 0.6828125f
C8 n8 sub 0.6828125f
C9 n9 sub 0.6828125f
C10 n10 sub 0.6828125f
C11 n11 sub 0.6828125f
C12 n12 sub 0.6828125f
C13 n13 sub 0.6828125f
C14 n14 sub 0.6828125f
C15 n15 sub 0.6828125f
C16 n16 sub 0.6828125f
C17 n17 sub 0.6828125f
C18 n18 sub 0.6828125f
C19 n19 sub 0.6828125f
C20 n20 sub 0.6828125f
C21 n21 sub 0.6828125f
C22 n22 sub 0.6828125f
C23 n23 sub 0.6828125f
C24 n24 sub 0.6828125f
C25 n25 sub 0.6828125f
C26 n26 sub 0.6828125f
C27 n27 sub 0.6828125f
C28 n28 sub 0.6828125f
C29 n29 sub 0.6828125f
C30 n30 sub 0.6828125f
C31 n31 sub 0.6828125f
C32 n32 sub 0.6828125f
C33 n33 sub 0.6828125f
C34 n34 sub 0.6828125f
C35 n35 sub 0.6828125f
C36 n36 sub 0.6828125f
C37 n37 sub 0.6828125f
C38 n38 sub 0.6828125f
C39 n39 sub 0.6828125f
C40 n40 sub 0.6828125f
C41 n41 sub 0.6828125f
C42 n42 sub 0.6828125f
C43 n43 sub 0.6828125f
C44 n44 sub 0.6828125f
C45 n45 sub 0.6828125f
C46 n46 sub 0.6828125f
C47 n47 sub 0.6828125f
C48 n48 sub 0.6828125f
C49 n49 sub 0.6828125f
C50 n50 sub 0.6828125f
C51 n51 sub 0.6828125f
C52 n52 sub 0.6828125f
C53 n53 sub 0.6828125f
C54 n54 sub 0.6828125f
C55 n55 sub 0.6828125f
C56 n56 sub 0.6828125f
C57 n57 sub 0.6828125f
C58 n58 sub 0.6828125f
C59 n59 sub 0.6828125f
C60 n60 sub 0.6828125f
C61 n61 sub 0.6828125f
C62 n62 sub 0.6828125f
C63 n63 sub 0.6828125f
C64 p2 sub 0.34140625f
.ends test
