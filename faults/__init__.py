"""Planted faults: each module here is a deliberate test bug that damages a COPY of a view.

The product never imports these modules; tests apply them to copies and expect a gate to
catch each one. The fixed list is faults/list.yaml.
"""
