# Listed misses

A test case that fails stays in the suite and is listed here with its reason. A listed case is marked `xfail(strict=True)`, so CI reports it without failing and fails once it starts to pass.

No case is listed at present.
