* The cells of bench substrate
* core, extracted by the project
* core
* startup
* mirror
* trim
