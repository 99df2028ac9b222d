Design notes
============

Each entry is a design failure met while building the channel, with its cause and the fix. Figures are from
schematic simulations (``signoff sim``) unless an entry says otherwise.

