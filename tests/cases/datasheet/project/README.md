# lufhr8 (synthetic test input of tests/test_datasheet.py, written by tests/cases/datasheet/make_cases.py)

## Block diagram

```
 rfp -- TCA -- swcore -- cbuf -- ip in
```
