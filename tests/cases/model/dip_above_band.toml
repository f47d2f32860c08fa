# A port admittance, written for the passive refit: conductance above zero in the 0.5 to 30 GHz
# sweep, and a pair of poles at 60 GHz (normalised to 1 GHz) with a negative residue that takes
# the conductance to about -0.96 mS there, a tenth of the port's largest admittance.
d = 0.003
c = 5e-14
real_poles = [-20.0]
real_residues = [0.01]
pair_poles = [[-5.0, 60.0]]
pair_residues = [[-0.02, 0.0]]
