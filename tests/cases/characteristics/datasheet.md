# Datasheet

Introduction.

<!-- characteristics begin -->
stale text
<!-- characteristics end -->

## Application notes
