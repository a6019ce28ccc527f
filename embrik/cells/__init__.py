#----------------------------------------------------------------------
# cells/__init__.py: cell builders by name
#----------------------------------------------------------------------

from embrik.cells import channel, tswitch

BUILDERS = {
    "channel": channel,
    "tswitch": tswitch,
}
