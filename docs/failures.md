# Design failures

Each design failure met, with its cause and its fix, newest last.
