#----------------------------------------------------------------------
# cells/__init__.py: cell builders by name
#----------------------------------------------------------------------

from embrik.cells import amux4, amux4_switched, channel, tswitch

BUILDERS = {
    "amux4": amux4,
    "amux4_switched": amux4_switched,
    "channel": channel,
    "tswitch": tswitch,
}
