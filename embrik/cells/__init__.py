#----------------------------------------------------------------------
# cells/__init__.py: cell builders by name
#----------------------------------------------------------------------

from embrik.cells import amux4, channel, tswitch

BUILDERS = {
    "amux4": amux4,
    "channel": channel,
    "tswitch": tswitch,
}
