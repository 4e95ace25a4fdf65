"""BUF_4: BUF_2's plan (see BUF_2.py) with a four-finger output stage."""
from lucar.hooks import sibling

_plan = sibling(__file__, "BUF_2")
beforePlace, afterPlace, beforeRoute = _plan.beforePlace, _plan.afterPlace, _plan.beforeRoute
