"""Reports: the pages written from what the stages measured (out/report.md, reports/*.md) and their figures."""
