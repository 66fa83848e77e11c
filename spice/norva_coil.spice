* norva_coil: the tank's differential coil, a pi model (NORVA architecture, section Blocks, norva_coil).
* Not drawn and not a kit device: the kit's spiral inductors have no model in its combined library, so this
* model stands outside any drawn cell. Values follow sky130_fd_pr__ind_03_90 in size, with a lower Q.
*   L 1.5 nH differential: with about 1.05 pF differential (2.1 pF a side) it resonates at 4.0 GHz.
*   Rs = 2*pi*4.0e9*1.5e-9/10 = 3.77 ohm gives Q = 10 at 4.0 GHz.
*   At each end, about 55 fF of oxide capacitance to the substrate in series with about 20 ohm of substrate.
.subckt norva_coil tp tn
Ls tp nm 1.5n
Rs nm tn 3.77
Cop tp sp 55f
Rsp sp 0 20
Con tn sn 55f
Rsn sn 0 20
.ends norva_coil
