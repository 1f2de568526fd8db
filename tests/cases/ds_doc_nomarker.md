# Datasheet

No section.
