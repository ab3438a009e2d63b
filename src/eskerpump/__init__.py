"""Sizing tool and generator of the eskerpump converter."""
