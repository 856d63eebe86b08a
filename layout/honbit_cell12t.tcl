# coordinates in um from the VSS rail at y = 0
proc rect {type x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $type
}

proc pin {name type x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $type
}

load honbit_cell12t -force
select top cell
erase
box values 0 0 0 0

# nmos row, one diffusion from RGND to BLB
rect ndiff 0.09 1.20 2.15 1.80  ;# M12 M11 M10 M8 0.6/0.13
rect ndiff 2.15 1.50 3.73 1.80  ;# M4 M2 M1 M3 0.3/0.13
rect ndiff 3.73 1.20 4.91 1.80  ;# M7 M9 0.6/0.13
rect ndiff 2.79 1.35 3.09 1.50  ;# VSS contact set low to clear the foot pads

# pmos row, dogbone around the 0.15 um gates
rect pdiff 1.85 3.06 2.15 3.36
rect pdiff 2.15 3.135 3.73 3.285  ;# M6 M5 0.15/0.5
rect pdiff 2.79 3.06 3.09 3.36
rect pdiff 3.73 3.06 4.03 3.36
rect nwell 0.00 2.75 5.20 4.17

# read port gates, M12 fed from the QB pad
rect poly 0.46 1.02 0.59 2.48
rect poly 0.46 2.35 2.35 2.48
rect poly 0.77 0.34 0.90 1.98
rect poly 0.685 0.34 0.985 0.64

# write access gates
rect poly 1.34 0.51 1.47 1.98
rect poly 4.41 0.51 4.54 1.98
rect poly 1.34 0.51 4.54 0.64
rect poly 3.75 0.34 4.05 0.64
rect poly 1.65 0.83 1.78 1.98
rect poly 4.10 0.83 4.23 1.98
rect poly 1.65 0.83 4.23 0.96
rect poly 1.65 0.82 1.95 1.12

# cross-coupled gates
rect poly 2.22 1.32 2.35 2.955
rect poly 2.24 2.35 2.54 2.65
rect poly 2.22 2.955 2.72 3.465
rect poly 3.53 1.32 3.66 2.955
rect poly 3.34 2.69 3.64 2.99
rect poly 3.16 2.955 3.66 3.465

# feedback-cutting feet
rect poly 2.59 1.32 2.72 2.17
rect poly 2.53 1.87 2.83 2.17
rect poly 3.16 1.32 3.29 2.17
rect poly 3.05 1.87 3.35 2.17

# diffusion contacts
rect ndc 0.16 1.42 0.32 1.58
rect ndc 1.04 1.42 1.20 1.58
rect ndc 1.92 1.57 2.08 1.73
rect ndc 2.86 1.42 3.02 1.58
rect ndc 3.80 1.57 3.96 1.73
rect ndc 4.68 1.42 4.84 1.58
rect pdc 1.92 3.13 2.08 3.29
rect pdc 2.86 3.13 3.02 3.29
rect pdc 3.80 3.13 3.96 3.29

# gate contacts
rect pc 0.755 0.41 0.915 0.57
rect pc 3.82 0.41 3.98 0.57
rect pc 1.72 0.89 1.88 1.05
rect pc 2.31 2.42 2.47 2.58
rect pc 3.41 2.76 3.57 2.92
rect pc 2.60 1.94 2.76 2.10
rect pc 3.12 1.94 3.28 2.10

# ties, shared with the flipped row across each rail
rect psd 2.565 -0.15 3.315 0.15
rect psc 2.86 -0.08 3.02 0.08
rect nsd 2.49 3.62 3.39 3.92
rect nsc 2.86 3.69 3.02 3.85

# supply rails, 0.30 um wide so that M1.e does not apply
rect m1 0.00 -0.15 5.20 0.15
rect m1 0.00 3.62 5.20 3.92
rect m1 2.86 0.00 3.02 1.63
rect m1 2.81 3.13 3.07 3.62

# storage nodes
rect m1 1.92 1.52 2.08 3.34
rect m1 1.92 2.76 3.62 2.92
rect m1 3.80 1.52 3.96 3.34
rect m1 2.26 2.42 3.96 2.58

# gate pads
rect m1 0.685 0.34 0.985 0.64
rect m1 3.75 0.34 4.05 0.64
rect m1 1.65 0.82 1.95 1.12
rect m1 2.53 1.87 2.83 2.17
rect m1 3.05 1.87 3.35 2.17

# bitline and RGND contacts
rect m1 0.09 1.35 0.39 1.65
rect m1 0.97 1.35 1.27 1.65
rect m1 4.68 1.37 4.84 2.25
rect m1 4.61 1.95 4.91 2.25

# via1
rect via1 0.14 1.40 0.34 1.60
rect via1 1.02 1.40 1.22 1.60
rect via1 4.66 2.00 4.86 2.20
rect via1 0.735 0.39 0.935 0.59
rect via1 3.80 0.39 4.00 0.59
rect via1 1.70 0.87 1.90 1.07
rect via1 2.58 1.92 2.78 2.12
rect via1 3.10 1.92 3.30 2.12

# metal4 supply straps, wider than 0.39 um and so kept 0.25 um apart for Mn.e
rect via1 1.35 -0.10 1.55 0.10
rect m2 1.255 -0.195 1.645 0.195
rect via2 1.35 -0.10 1.55 0.10
rect m3 1.21 -0.15 1.69 0.15
rect via3 1.35 -0.10 1.55 0.10
rect m4 1.15 -0.15 1.65 3.92  ;# VSS
rect via1 2.05 3.67 2.25 3.87
rect m2 1.955 3.575 2.345 3.965
rect via2 2.05 3.67 2.25 3.87
rect m3 1.91 3.62 2.39 3.92
rect via3 2.05 3.67 2.25 3.87
rect m4 1.90 -0.15 2.40 3.92  ;# VDD

# column lines on metal2
rect m2 0.14 -0.15 0.34 3.92  ;# RGND
rect m2 2.58 -0.15 2.78 3.92  ;# BLB
rect m2 3.10 -0.15 3.30 3.92  ;# BL
rect m2 3.80 -0.15 4.00 3.92  ;# WWL

# metal2 landings of the stacks
rect m2 0.925 1.305 1.315 1.695
rect m2 4.565 1.905 4.955 2.295
rect m2 0.64 0.295 1.03 0.685
rect m2 1.605 0.775 1.995 1.165

# via2
rect via2 1.02 1.40 1.22 1.60
rect via2 3.10 1.40 3.30 1.60
rect via2 4.66 2.00 4.86 2.20
rect via2 2.58 2.00 2.78 2.20
rect via2 0.735 0.39 0.935 0.59
rect via2 1.70 0.87 1.90 1.07

# row lines and bitline crossovers on metal3
rect m3 0.00 0.39 5.20 0.59  ;# RWL
rect m3 0.00 0.87 5.20 1.07  ;# WL
rect m3 0.925 1.40 3.395 1.60  ;# BL from its contact to its column line
rect m3 2.485 2.00 4.955 2.20  ;# BLB likewise

# port labels
pin BL m2 3.10 3.50 3.30 3.70
pin BLB m2 2.58 3.50 2.78 3.70
pin WWL m2 3.80 3.50 4.00 3.70
pin RGND m2 0.14 3.50 0.34 3.70
pin WL m3 4.80 0.87 5.00 1.07
pin RWL m3 4.80 0.39 5.00 0.59
pin Q m1 1.92 2.20 2.08 2.36
pin QB m1 3.80 2.00 3.96 2.16
pin VDD m1 0.40 3.69 0.60 3.85
pin VSS m1 0.40 -0.08 0.60 0.08

select top cell
