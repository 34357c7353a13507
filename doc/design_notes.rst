Design notes
============

Each entry is a failure met while designing, with its cause and its fix.
Figures are from schematic runs at the typical corner unless an entry says
otherwise.

