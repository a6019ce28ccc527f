#----------------------------------------------------------------------
# cells/__init__.py: cell builders by name
#----------------------------------------------------------------------

from embrik.cells import tswitch

BUILDERS = {
    "tswitch": tswitch,
}
