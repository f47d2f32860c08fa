# A response that the fit must recover: a port admittance with a constant, a capacitance,
# one real pole and three complex pairs, poles normalised to 2 pi 1 GHz. Written for the test,
# shaped like the input of a matched amplifier: a band of resonances between 2 and 12 GHz.
d = 2.0e-3
c = 1.0e-14
real_poles = [-9.5]
real_residues = [0.04]
# pairs as [real, imaginary] of the upper pole and of its residue
pair_poles = [[-0.4, 2.5], [-2.1, 5.5], [-1.6, 12.0]]
pair_residues = [[0.004, 0.001], [0.05, -0.02], [0.08, 0.03]]
