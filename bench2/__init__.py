"""bench2: the Liberty's second bench, independent of nrerl.simulate / nrerl.views.

Plain ngspice decks (decks), measured by ngspice `meas` lines (measure), a
small Liberty reader of its own (liberty) and one gate per Liberty entry type
(compare). It shares no measurement code with the first bench: only the
template, the built cells' extraction and the kit's paths come from nrerl.
"""
