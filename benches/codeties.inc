* ties for the trim code and done, open during the transient
* An operating point restarts the cosimulated logic at code 0 with done low, which sends the
* whole DAC to outn. The first buffer of each bit is tied to its transient level for the
* operating point, and the one that disagrees with the logic drives a fraction of a milliamp
* into its tie.
rtietrimb5 xdut.trimb5 tietrimb5 1e12
rtietrimb4 xdut.trimb4 tietrimb4 1e12
rtietrimb3 xdut.trimb3 tietrimb3 1e12
rtietrimb2 xdut.trimb2 tietrimb2 1e12
rtietrimb1 xdut.trimb1 tietrimb1 1e12
rtietrimb0 xdut.trimb0 tietrimb0 1e12
rtiedone_b xdut.done_b tiedone_b 1e12
vtietrimb5 tietrimb5 0 0
vtietrimb4 tietrimb4 0 0
vtietrimb3 tietrimb3 0 0
vtietrimb2 tietrimb2 0 0
vtietrimb1 tietrimb1 0 0
vtietrimb0 tietrimb0 0 0
vtiedone_b tiedone_b 0 0
