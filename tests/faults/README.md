# tests/faults

Each file here is a deliberate bug patch for one fault of the specification. Its first lines say that it is a deliberate test bug, and a test applies it to a copy of the repository, never to the tree itself. signoff/pending lists the faults that have no patch yet.
