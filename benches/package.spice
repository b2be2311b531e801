* package.spice  ICEM-CE package and die network of the clock-out pin
* ==========================================================================
* package.spice  package and die network, all values corner parameters
* ==========================================================================
* bvdd is the board supply, 0 the board ground. vdd_die, vss_die and pad_die
* are the die rails and the pad, board_pad the board end of the signal pin.

.subckt package bvdd vdd_die vss_die pad_die board_pad

* supply pins and bond wires
rvdd  bvdd     pkg_vdd  {rvdd}
lvdd  pkg_vdd  vdd_die  {lvdd}
rvss  0        pkg_vss  {rvss}
lvss  pkg_vss  vss_die  {lvss}
cpkg  pkg_vdd  pkg_vss  {cpkg}

* rest of the die
cdie  vdd_die  die_mid  {cdie}
rdie  die_mid  vss_die  {rdie}

* signal pin
csig  pad_die  vss_die  {csig}
lsig  pad_die  sig_mid  {lsig}
rsig  sig_mid  board_pad {rsig}

.ends package
