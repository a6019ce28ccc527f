#----------------------------------------------------------------------
# cells/__init__.py: cell builders by name
#----------------------------------------------------------------------

from embrik.cells import amux4, amux4_switched, channel, channel_switched, tswitch, tswitch_switched

BUILDERS = {
    "amux4": amux4,
    "amux4_switched": amux4_switched,
    "channel": channel,
    "channel_switched": channel_switched,
    "tswitch": tswitch,
    "tswitch_switched": tswitch_switched,
}
