"""stqa rule families beyond the row, rail and LEF rules of stqa/check.py.

Each module has check(cv, ctx, find): cv is a check.CellView, ctx the check.Context (rule
values and layers of stqa/rules.yaml), find(rule, item, measured, limit, boxes) records a
finding. A module takes every figure from the rule table, as check.py does.
"""
from . import template, access, labels, taps

FAMILIES = (template, access, labels, taps)
