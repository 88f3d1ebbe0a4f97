"""Planted faults: deliberate test bugs that damage a COPY of a view.

The fault scripts (one a fault of the fixed list, faults/list.yaml) and the damage functions
they and the gate tests use (damage_layout, damage_netlist, damage_liberty) live here. The
product never imports these modules, and they import nothing from tests/; tests apply them to
copies and expect a gate to catch each one.
"""
