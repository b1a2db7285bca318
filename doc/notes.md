# Design notes

Each design failure met while building towlna, with its cause and its fix.

