==============================
nickel-ifband design notes
==============================

1 Design failures
=================

No block has been simulated as part of the whole filter yet, so no design failure of the filter is recorded. Each failure met from here on is added below with its cause and fix.

2 Attempts at missed limits
===========================

No limit has been measured yet, so no attempt is recorded.
