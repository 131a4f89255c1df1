* line met4_l700_w0p5 in 64 sections, style ngspice()
.subckt line p1 p2 sub
R1 p1 n1 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R2 n1 n2 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R3 n2 n3 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R4 n3 n4 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R5 n4 n5 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R6 n5 n6 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R7 n6 n7 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R8 n7 n8 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R9 n8 n9 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R10 n9 n10 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R11 n10 n11 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R12 n11 n12 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R13 n12 n13 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R14 n13 n14 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R15 n14 n15 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R16 n15 n16 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R17 n16 n17 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R18 n17 n18 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R19 n18 n19 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R20 n19 n20 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R21 n20 n21 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R22 n21 n22 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R23 n22 n23 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R24 n23 n24 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R25 n24 n25 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R26 n25 n26 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R27 n26 n27 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R28 n27 n28 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R29 n28 n29 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R30 n29 n30 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R31 n30 n31 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R32 n31 n32 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R33 n32 n33 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R34 n33 n34 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R35 n34 n35 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R36 n35 n36 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R37 n36 n37 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R38 n37 n38 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R39 n38 n39 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R40 n39 n40 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R41 n40 n41 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R42 n41 n42 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R43 n42 n43 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R44 n43 n44 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R45 n44 n45 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R46 n45 n46 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R47 n46 n47 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R48 n47 n48 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R49 n48 n49 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R50 n49 n50 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R51 n50 n51 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R52 n51 n52 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R53 n52 n53 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R54 n53 n54 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R55 n54 n55 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R56 n55 n56 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R57 n56 n57 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R58 n57 n58 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R59 n58 n59 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R60 n59 n60 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R61 n60 n61 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R62 n61 n62 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R63 n62 n63 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
R64 n63 p2 sky130_fd_pr__res_generic_m4 w=0.5 l=10.9375
C0 p1 sub 4.239265625e-16
C1 n1 sub 8.47853125e-16
C2 n2 sub 8.47853125e-16
C3 n3 sub 8.47853125e-16
C4 n4 sub 8.47853125e-16
C5 n5 sub 8.47853125e-16
C6 n6 sub 8.47853125e-16
C7 n7 sub 8.47853125e-16
C8 n8 sub 8.47853125e-16
C9 n9 sub 8.47853125e-16
C10 n10 sub 8.47853125e-16
C11 n11 sub 8.47853125e-16
C12 n12 sub 8.47853125e-16
C13 n13 sub 8.47853125e-16
C14 n14 sub 8.47853125e-16
C15 n15 sub 8.47853125e-16
C16 n16 sub 8.47853125e-16
C17 n17 sub 8.47853125e-16
C18 n18 sub 8.47853125e-16
C19 n19 sub 8.47853125e-16
C20 n20 sub 8.47853125e-16
C21 n21 sub 8.47853125e-16
C22 n22 sub 8.47853125e-16
C23 n23 sub 8.47853125e-16
C24 n24 sub 8.47853125e-16
C25 n25 sub 8.47853125e-16
C26 n26 sub 8.47853125e-16
C27 n27 sub 8.47853125e-16
C28 n28 sub 8.47853125e-16
C29 n29 sub 8.47853125e-16
C30 n30 sub 8.47853125e-16
C31 n31 sub 8.47853125e-16
C32 n32 sub 8.47853125e-16
C33 n33 sub 8.47853125e-16
C34 n34 sub 8.47853125e-16
C35 n35 sub 8.47853125e-16
C36 n36 sub 8.47853125e-16
C37 n37 sub 8.47853125e-16
C38 n38 sub 8.47853125e-16
C39 n39 sub 8.47853125e-16
C40 n40 sub 8.47853125e-16
C41 n41 sub 8.47853125e-16
C42 n42 sub 8.47853125e-16
C43 n43 sub 8.47853125e-16
C44 n44 sub 8.47853125e-16
C45 n45 sub 8.47853125e-16
C46 n46 sub 8.47853125e-16
C47 n47 sub 8.47853125e-16
C48 n48 sub 8.47853125e-16
C49 n49 sub 8.47853125e-16
C50 n50 sub 8.47853125e-16
C51 n51 sub 8.47853125e-16
C52 n52 sub 8.47853125e-16
C53 n53 sub 8.47853125e-16
C54 n54 sub 8.47853125e-16
C55 n55 sub 8.47853125e-16
C56 n56 sub 8.47853125e-16
C57 n57 sub 8.47853125e-16
C58 n58 sub 8.47853125e-16
C59 n59 sub 8.47853125e-16
C60 n60 sub 8.47853125e-16
C61 n61 sub 8.47853125e-16
C62 n62 sub 8.47853125e-16
C63 n63 sub 8.47853125e-16
C64 p2 sub 4.239265625e-16
.ends line
