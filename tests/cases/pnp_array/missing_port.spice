* Made-up extracted pnp array without the port e8
.subckt giarb_pnp_array e1 vss
X0 vss vss e1__q1 sky130_fd_pr__pnp_05v5_W0p68L0p68
X1 vss vss e8__q2 sky130_fd_pr__pnp_05v5_W0p68L0p68
X2 vss vss e8__q3 sky130_fd_pr__pnp_05v5_W0p68L0p68
X3 vss vss e8__q4 sky130_fd_pr__pnp_05v5_W0p68L0p68
X4 vss vss e8__q5 sky130_fd_pr__pnp_05v5_W0p68L0p68
X5 vss vss e8__q6 sky130_fd_pr__pnp_05v5_W0p68L0p68
X6 vss vss e8__q7 sky130_fd_pr__pnp_05v5_W0p68L0p68
X7 vss vss e8__q8 sky130_fd_pr__pnp_05v5_W0p68L0p68
X8 vss vss e8__q9 sky130_fd_pr__pnp_05v5_W0p68L0p68
* e1: 10 and 40 in parallel, 6 in series, then a bridge (20 written as 0.02k)
R1 e1 e1__a 10
R2 e1 e1__a 40
R3 e1__a e1__b 6
R4 e1__b e1__c 0.02k
R5 e1__b e1__d 30
R6 e1__c e1__d 60
R7 e1__c e1__q1 40
R8 e1__d e1__q1 50
* e8: 2 to a hub, 100 to 170 to the emitters, and 500 between two emitters
R10 e8 e8__hub 2
R11 e8__hub e8__q2 100
R12 e8__hub e8__q3 110
R13 e8__hub e8__q4 120
R14 e8__hub e8__q5 130
R15 e8__hub e8__q6 140
R16 e8__hub e8__q7 150
R17 e8__hub e8__q8 160
R18 e8__hub e8__q9
+ 170
R19 e8__q2 e8__q3 0.5k
R20 vss vss__a 5
C1 e1__q1 vss 1e-15
.ends giarb_pnp_array
