* The cells of bench line
* core, extracted by the project
* core
* startup
* mirror
* trim
