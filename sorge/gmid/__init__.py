"""gm/ID tables: built from ngspice sweeps of the kits' MOS models, checked, and looked up."""
