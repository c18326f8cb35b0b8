"""Stand-in for an older oglit tree, for the window watcher's script mode."""
