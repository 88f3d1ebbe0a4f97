"""Planted stqa cases of one rule family (called by tests/cases/stqa/make_cases.py).

add(case, b, ctx): case(name, must=[(rule, item)], must_not=[...], exact=..., entry=..., **draw
overrides) draws one case cell; b is make_cases.Base (geometry derived from the rule table)."""


def add(case, b, ctx):
    return None
