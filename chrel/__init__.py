"""chrel: sizes, draws and checks the trigger discriminator of a SiPM read-out channel."""

__version__ = "0.1.0"
